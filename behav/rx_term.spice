* ------------------------------------------------------------------------------
* rx_term.spice  Behavioural termination for lane bring-up
* ------------------------------------------------------------------------------

.subckt rx_term pad_p pad_n core_p core_n ctap_copy trim0 trim1 trim2 trim3 trim4 en vdd vss
* Legs fall 1.6 % a code from 125 % of 50 ohm, like the real trim range.
bleg_p core_p ctap i = (v(core_p) - v(ctap)) / (62.5 - 0.8 * (u(v(trim0)-0.9) + 2*u(v(trim1)-0.9) + 4*u(v(trim2)-0.9) + 8*u(v(trim3)-0.9) + 16*u(v(trim4)-0.9)))
bleg_n core_n ctap i = (v(core_n) - v(ctap)) / (62.5 - 0.8 * (u(v(trim0)-0.9) + 2*u(v(trim1)-0.9) + 4*u(v(trim2)-0.9) + 8*u(v(trim3)-0.9) + 16*u(v(trim4)-0.9)))
rpad_p pad_p core_p 1
rpad_n pad_n core_n 1
cpad_p pad_p vss 200f
cpad_n pad_n vss 200f
rtop vdd ctap 20k
rbottom ctap vss 40k
cdecouple ctap vss 20p
rcopy ctap ctap_copy 1k
.ends rx_term
