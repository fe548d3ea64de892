RC pulse response for the wrdata and log reader tests
* ------------------------------------------------------------------------------
* rc_pulse.sp  RC pulse deck for the reader tests
* ------------------------------------------------------------------------------

.subckt rc_section in out
r1 in mid 500
r2 mid out 500
c1 out 0 1p
.ends

* Stimulus and load
vin  in  0 pulse(0 1 1n 100p 100p 2n 5n)
xdut in  out rc_section
vdd  sup 0 dc 1.8
rload sup 0 10k

.meas tran trise trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
.meas tran vmean avg v(out) from=1n to=5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 6n
wrdata rc_pulse.txt v(in) v(xdut.mid) v(out) i(vdd)
let supply_ma = -1000 * i(vdd)[0]
echo "supply_ma = $&supply_ma"
.endc
.end
