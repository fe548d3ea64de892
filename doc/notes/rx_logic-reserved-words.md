# rx_logic: names that are SystemVerilog keywords

The first Verilator lint stopped at ee_vote, whose local variables were named
`before` and `after`, and the top named its checker instance `checker`. Both
`before` and `checker` are SystemVerilog keywords, and so is `edge`, the name
of the demux's edge-sample bus in the lane's port list. The variables became
`previous` and `current`, the instance became `prbs`, and the edge-sample
input of rx_logic is named `edges`. The analog level keeps edge0 to edge7,
which connect to edges[0] to edges[7].
