# Model: idle lengths of the relock cases

At 300 ppm the far end drifts 0.1536 codes a word clock against the held
code. The first relock cases idled for 5000 and 100000 word clocks, which are
768 and 15360 codes of drift, whole multiples of the 64-code circle, so the
loop woke exactly where it had stopped and those cases tested nothing beyond
a short idle. The cases now idle for 4, 60, 104, 150 and 3000 word clocks,
which leave 0.6, 9.2, 16.0, 23.0 and 12.8 codes of phase error modulo one UI,
each with five far-end delays from 0 to 0.8 UI.
