# pi_slice: phase kick when a sign changes

A scratch run walked codes 14, 15, 16, 17 and back to 14 at tt with 5 ns between updates, one line per update, so each sign changed while its pair carried no unit. With 40/0.15 um sign switches and a 4 uA sink on each pair tail, the phase jumped by up to 2.7 degrees in the cycle after a sign change, and a step in which the last unit left a pair was still 1 degree off one cycle later.

The sign switch that turns off puts its channel charge and overlap, about 30 fC at 40 um, on the tail of its pair. A 4 uA sink needs several nanoseconds to take it away, and meanwhile the pair devices draw it from the outputs. A tail left without any sink floats after its last unit leaves and charges up through its pair in the same way.

Each tail now has a 3/1 um sink of about 8 uA (MK), so an idle pair keeps its working level. The straight and crossed pairs of an input carry the same sink, so its output current cancels. The sign switches were halved to 20 um, which the 1.4 mA tail still passes with about 80 mV, and each has a half-size dummy driven from the opposite line (MDP, MDN) that takes back its charge. The same walk then moved the phase by at most 0.5 degree after a sign change and settled within two cycles.
