# lane: calibration run at the lane's corner

The lane's calibration run first drove the pads through 50 ohm line sources, as the term bench does. With KLU and a clk_ref of PULSE edges, runs of that kind stopped with a time step too small at the pad ESD diodes at -40 C while the trim switched. The replica and comparator need only the centre-tap copy from rx_term, so the lane's run holds both pads at 1.2 V with stiff sources. It then finished at tt, ss_cold and ff_cold (codes 14, 22 and 4, 15 to 24 s each) and at all four corners in the CI run of commit a15bc56.
