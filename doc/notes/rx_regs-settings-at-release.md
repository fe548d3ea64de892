# rx_regs: loop settings written while frozen

Settings written while the loop was frozen reached clk_word only after the first update. The toggle handshake that carries them holds a shadow from before the clocks stopped, so a write in idle needed that stale transfer and then a fresh round trip once the word clock ran again. The logic bench case settings_in_idle, run with `python3 -m bonedge.logic --case` on the RTL of commit 4a848e7, wrote GAINS 0x943 and HOP 0 in idle. The first update after the wake ran with the reset gains and a hop threshold of 2, and it hopped. The written settings appeared on the word clock after the first update (word clock 7 after the wake's first word clock, against the first update at 6).

rx_regs now keeps a release copy of the settings that follows the registers while no word clock can take it and is static from the cycle the freeze request falls. rx_seq pulses settings_load on the word clock after the synchronised freeze falls, and the word side loads the copy then, so the settings are in place from word clock 3 and the first update at 6 uses them. The frozen words are unchanged. A toggle transfer still pending at that load is acknowledged unread, because its copy is older. In the logic bench of this revision the case passed (0 of 20 checks failed), with the first updates equal to the reference at the written gains and a hop at the first update after a second wake that restored HOP 2.
