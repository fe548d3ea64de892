# pi bench: last slope window ran past the end of the run

In the CI run the pi bench at ff_cold printed its figures but stopped on a
failed measure: the slope of the Q output at the last code (code 0 read a
second time) is taken 10 ps either side of its falling crossing, and that
crossing fell within 10 ps of the end of the run, so the later point lay
beyond it. The window of each code ends exactly where the run ended, and
only the phase of the Q output at ff_cold put a crossing that late. The run
now goes on 100 ps beyond the last window, and the supply current is still
averaged over the codes alone.
