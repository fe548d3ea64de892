# lane: bits and model of the two runs side by side

The whole-lane step is now two transistor runs of 192 bits that go side by
side. Each far end starts at rest (both sides at the line common mode) and
then sends its first bit, and only the bits sampled after 40 UI of settling
are compared. Four faults of a plain split were met and fixed on the way.

A second run restarted from the PRBS7 seed sends the first run's bits again,
because the period of 127 bits is odd and has no useful alignment with a run.
The two runs would then count each compared bit twice. The second far end
now starts at stream bit 128, which is even and a whole number of 8-bit
words, so each stream bit keeps its slicer and its place in the word. Its
128 compared bits follow the first run's 128 without a gap, and the lane run
fails when any stream bit is compared twice.

Two separate latency searches would each find their own best latency, so a
run that slipped by one bit would still show no errors. One search over the
words of both runs now gives a single latency. A synthetic pair of runs with
latencies of 20 and 21 bits gives more than 30 errors.

The single 340-bit run compared every word captured after 40 UI. With the
latency of 21 bits and the front-end delay of 6 bits of the tt run below, the
first of those words held bits sampled from about 12.5 ns on, while the
slicer clock pins settle within 0.3 ps only after about 13 ns. The compared
window is now set on the sampling instant, from slot 40 to slot 167 of each
run, and the eye, the model comparison and the votes use the same bits.

The model's slicer input holds the first bit's level before t = 0, while the
runs start from rest. At the compared instants of the tt run the two
start-ups differ by 8.2 mV rms and 24.7 mV at most, because the model's
pulse response reaches 120 UI past its peak. The lane now averages the
model's linear response with a bit of each sign placed one UI ahead of the
first, which leaves the line at 0 V before bit 0, and then applies the
CTLE's compression as the model does.

These figures are from `signoff sim signoff/lane.toml lane --corner tt` on
the schematic at commit 4088436, before the channel was refitted (trim 15,
code_i 1): 0 errors in 256 bits, latency 21 bits, 0 wrong edge samples among
126 between equal bits. The start-up difference of the model was read from
the same run's waveforms.
