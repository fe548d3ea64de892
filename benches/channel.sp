* channel insertion loss
* ------------------------------------------------------------------------------
* channel.sp  Differential loss of the board channel model
* ------------------------------------------------------------------------------

.include "channel/channel.spice"

* far end and receiver, 50 ohm per side
vsrc_p src_p 0 dc 0 ac 0.5
vsrc_n src_n 0 dc 0 ac 0.5 180
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50
xchannel in_p in_n out_p out_n channel
rload_p out_p 0 50
rload_n out_n 0 50

.control
set num_threads=1
ac lin 1 1e9 1e9
* a 1 V differential source, so twice the output is S21
let loss_db = -db(2 * (v(out_p) - v(out_n)))
print loss_db
.endc
.end
