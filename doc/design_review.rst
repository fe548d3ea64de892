..
   ---------------------------------------------------------------------------
   design_review.rst  Design review findings and their coverage
   ---------------------------------------------------------------------------

=============================
Bonedge design review results
=============================

1. Scope
========

The lane plan was reviewed against the specification before design work, by
readers who had no part in the plan. Each finding below has a failing case
that was worked by hand, its severity, the change made to the plan, and the
bench or run that covers it. A finding whose covering part is not built yet
says so, and the part stands in signoff/pending. A second reading of the plan
found four more cases (C1 to C4), entered in the same form.

2. Findings
===========

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NMOS trim switches at the 1.1 to 1.3 V line common mode have Vgs of
       0.57 to 0.63 V against a threshold of 0.74 to 0.95 V, so the legs stay
       untrimmed (about 125 ohm differential at tt) while a replica referred
       to vss calibrates.
     - fatal
     - PMOS switches at the centre-tap end, n-well on the tap, replica at the
       centre-tap voltage, differential-difference comparator.
     - Bench term: term_cal in d_cosim against term_replica and
       cal_comparator on transistors, then Rdiff at the code found with the
       pads at 1.1 and 1.3 V common mode and 0.25 V swing (row term_rdiff):
       99.07 to 102.21 ohm at tt, 99.86 to 103.69 ohm at ss_hot and ss_cold
       and 100.23 to 101.22 ohm at ff_cold over -40, 27 and 105 C, with the
       comparator's offset stored (doc/runs, term).
   * - R2
     - Binary codes flip up to six bits at once at quadrant boundaries, so
       the interpolator phase jumps by up to 180 degrees for the bit skew.
     - serious
     - Thermometer unit cells, pair sign changed only at zero weight, one
       line per update from the logic's own flops (the decoders of the
       first lane are removed, finding L1).
     - Bench pi_boundary: every quadrant boundary both ways, one line per
       update, printing the largest phase step and any extra crossing.
       rtl/pi_code.sv drives every line from its own flop; bench logic
       checks every update of every case: no update changes two lines of a
       slice and no sign moves while its pair carries a unit (13091 updates
       in run logic, row logic_failures). The planted fault
       pi_code_sign_early breaks it.
   * - R3
     - Lowering en_clk at an arbitrary phase cuts a pulse about one idle entry
       in eight and can flip a held integral or code bit.
     - serious
     - Freeze handshake before en_clk falls, latch clock gate in cml_to_cmos,
       freeze lifted four word clocks after wake.
     - The latch gate is built in cml_to_cmos. rx_seq and cdr_filter carry
       the freeze handshake; bench logic enters idle at ten code phases
       (mid-quadrant, at a boundary, halfway through a boundary step, near
       the 63 to 0 wrap) and checks the held trim, codes and integral, en_clk
       low only after the acknowledge, and relock (30.7 word clocks worst,
       run logic). The gate transient at several phases on transistors
       is not built yet (pending item idle).
   * - R4
     - Five search steps give 32 outcomes for 33 situations, so a termination
       beyond the low rail looks like code 0.
     - serious
     - One more comparison at the result; failure only when a rail code still
       asks outward; the rail code is kept with the status bit.
     - Bench logic, cases calibration_inside_rails and
       calibration_beyond_rails: a replica just inside each rail calibrates
       without failure (code 0, and code 30 at the high rail, because the
       search keeps the highest code whose replica is above rext), and one
       just beyond each rail, the specification's out-of-range case among
       them, reports failure with the rail code kept (run logic).
   * - R5
     - clk_ref came from a receiver that idle unbiased, so the sequencer lost
       its clock and could never wake.
     - serious
     - Clock receivers and the /8 run on ibias_on, which no enable turns off.
     - Bench clocking: bias_gen with en low, printing the clk_ref period.
       Bench logic, case bias_off_at_reset: clk_ref runs with en_bias low
       and bring-up starts from reset.
   * - R6
     - One shared divider cannot capture four streams 250 ps apart; the
       margin moves with corner (about 60 ps of setup at ss_cold).
     - serious
     - A staircase of latches retimes D1, E0 and E1 onto one phase of the I
       clock, with at least 150 ps from each input's change.
     - Bench demux: worst setup and hold margin; the lane's PRBS7 run at each
       corner (row prbs7_errors).
   * - R7
     - Comparing a peak-distortion eye with a 254-bit PRBS7 eye differs by 17
       to 35 % by method alone, against the 20 % agreement row.
     - serious
     - The agreement figure superposes the model's pulse response over the
       same PRBS7 bits at the lane's sampling phase.
     - Bench lane prints the model's eye, its pulse response superposed over
       the same PRBS7 bits and read at the lane's own data sampling
       instants by the same method, and its error against the transistors
       (row model_agreement): 658.5 against 625.2 mV, 5.3 % at tt (lane run
       build/lane/tt, trim 14). tests/test_model_eye.py compares the two
       methods on a synthetic pulse.
   * - R8
     - Duty-cycle error enters the falling-edge spacings: E1 to D1 reaches
       0.07 UI against the 0.05 UI limit.
     - serious
     - Skew taken over all four spacings and converters inside the sampler
       bank. Each slicer has its own converter and fires on a rising edge,
       so a converter's duty-cycle error does not enter the spacings.
     - Bench sampler: the bank clocked through the clock receivers and the
       interpolator at codes 16 and 8, worst of the four spacings (rows
       sampling_skew and sampling_skew_mismatch).
   * - R9
     - 50 ohm clock terminations to vdd would draw 16 mA (14.4 pJ/bit).
     - minor
     - Bench clocks terminated 100 ohm differentially with a floating,
       decoupled centre.
     - clk_receiver; lane energy row at typical.
   * - R10
     - The termination items add to 6.2 % with conductance-weighted steps;
       a calibration held over temperature drifts a further 5 to 6 %.
     - minor
     - Budget stated as 6.2 %; recalibration at wake is a register option.
     - Bench term over temperature (row term_rdiff at -40, 27 and 105 C).
       rx_regs carries the recalibrate-at-wake bit; bench logic writes it in
       case idle_wake.

3. Second reading
=================

The four cases of the second reading are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A binary code crossing 31 to 32 changes six bits, which leave the word
       clock's flops through an unconstrained path, so the 1 GHz decoder
       register can take a code such as 0 or 63 for a cycle.
     - serious
     - First fixed with Gray code into pi_decoder. The decoder is now
       removed: the logic decodes each code into thermometer and sign lines
       and drives every line from its own flop, one line per update.
     - Bench pi_boundary steps one line per update; rtl/pi_code.sv drives
       every line from its own flop and bench logic checks one line per
       update. The flow's count of line ports not driven straight from a
       flop (finding P2) is not built yet.
   * - C2
     - The relock count started after the wake-up settling, so 40 word clocks
       of settling and 24 of acquisition read as 24 against the limit of 64.
     - serious
     - The relock figure counts from the wake request to lock, settling,
       clock enable and freeze release included; the settle count comes
       from a transistor wake-up run at every corner.
     - Bench model counts relock from the wake request through the
       sequencer's wake counts (row relock_time). With the anti-lock hop of
       section 7 it gave 59 (tt), 61 (ss_hot), 64 (ss_cold) and 121 word
       clocks (ff_cold), worst of 50 cases, against 64 (runs model_pre at
       the four corners, commit 13bcef8), so the row stands in
       signoff/pending with the attempts in the notes
       cdr_filter-relock-acquisition and model-relock-figure. The settle
       count still comes from the plan, because the transistor wake-up run
       is not built yet (pending item idle).
   * - C3
     - Layout skew and mismatch skew were measured apart, so 0.035 UI of each
       passes twice while the extracted bank with mismatch reaches 0.07 UI.
     - serious
     - The sampler bench in the lane configuration simulates the extracted
       bank with its mismatch samples at every corner once the layout exists.
     - Not built yet (sampler bank layout).
   * - C4
     - Segments in parallel make a higher trim code lower the resistance,
       while the search assumed the opposite, so a good chip would end at a
       rail and report failure.
     - serious
     - A higher trim code lowers the resistance, stated in the port table
       and in term_leg; the search and its rail tests follow that polarity;
       the term bench runs the real term_cal in d_cosim.
     - Polarity fixed in term_leg and term_replica; rtl/term_cal.sv raises
       the code while cal_hi is high; bench term runs it in d_cosim against
       the replica and comparator, and bench logic runs its rail cases.

4. Review of the first lane
===========================

The first transistor lane was reviewed as built, and nine findings (L1 to L9)
came from block runs at the corners and from lane runs at tt. They are listed
in the table below with the change made and the run that now covers each.
Figures are from the schematics with estimated wire loads; the runs that made
them are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The interpolator decoder's sign latches could not be written from 1
       to 0 at -40 C, so a pair added with the wrong sign over 16 to 32
       codes: INL 219 degrees at ss_cold and 221 at ff_cold.
     - fatal
     - pi_decoder removed. Each pi_slice takes therm[15:0] and sign[1:0],
       which pi_code drives from its own flops, one line per update.
     - Bench pi at four corners: INL 4.41 (tt), 3.06 (ss_hot), 3.70
       (ss_cold) and 7.05 degrees (ff_cold), smallest step 2.50 degrees at
       ff_cold (rows pi_inl, pi_monotonic). Bench pi_boundary, one line per
       update, at the four corners. Bench logic checks that no update
       changes two lines of a slice (finding R2).
   * - L2
     - The lane could not run in CI: Sparse 1.3 and gear, 70 CPU-minutes at
       every corner before the time-out.
     - serious
     - ``klu method=trap`` with ``xmu=0.48`` and a 10 ps step for the lane
       and the transient benches, decoders removed. Plain trap rang in the
       via and connector sections and cost more; the note
       lane-trapezoidal-ringing gives the four settings compared.
     - Bench lane prints cpu_seconds_per_bit: 6.92 (tt), 8.18 (ss_hot),
       6.92 (ss_cold), 6.69 (ff_cold) in the CI run of commit 8b004f2
       against the 3.9 s budget, which is not met (own pending item
       lane_cost). Its time limit is 90 minutes; in that run the benches
       took 62 minutes with the lane at the four corners in parallel.
   * - L3
     - The sampler bench used ideal square clocks, about 6 mV/ps at the
       crossing, where the interpolator gave about 0.7 mV/ps.
     - serious
     - Interpolator output slope at least 1.5 mV/ps at every corner; the
       sampler bench is clocked through the clock receivers and the
       interpolator; mismatch samples at tt and at ss_cold.
     - Bench pi: least slope over 64 codes 2.53 mV/ps (ss_hot; own row
       pi_slope). Bench sampler: skew 0.0027 UI at tt and 0.0024 UI
       at ss_cold without mismatch; worst of 16 mismatch samples 0.0425 UI
       at tt and 0.0417 UI at ss_cold (rows sampling_skew,
       sampling_skew_mismatch and own row sampling_skew_mismatch_ss_cold).
   * - L4
     - Kilohm PMOS sign switches in the clock path moved the shaping pole
       from 120 to about 300 ps at ss_cold; output common mode 1.54 V at
       ff_cold.
     - serious
     - The sign is chosen in the current domain: switches in each unit's
       tail steer its current to a straight or a crossed pair, so no switch
       is left in the clock path. Bleed current and loads were resized for
       the common mode.
     - Bench pi, driven by the clock receivers and loaded by the sampler
       bank: output common mode 1.30 to 1.39 V over the four corners (own
       rows pi_common_mode_high and pi_common_mode_low), swing at least
       797 mVppd.
   * - L5
     - The CTLE output common mode ran from 1.10 V (ss_hot) to 1.42 V
       (ff_cold), while the slicer offset was measured only at 1.2 V.
     - serious
     - Slicer input range 1.05 to 1.45 V, offset held over it. The slicer's
       precharge devices were widened against the schematic's memory of
       the last decision at ss_cold.
     - Bench ctle prints its output common mode: 1.265 (tt), 1.119
       (ss_hot), 1.158 (ss_cold), 1.430 V (ff_cold), and 1.093 V at the
       crossed corner ff_hot_rc_high (doc/crossed_corners.md), for which
       the range was taken down to 1.05 V. Bench slicer at 1.05, 1.10,
       1.20 and 1.45 V: at most 0.78 mV without mismatch at any corner,
       17.7 mV worst of 32 mismatch samples at tt (row slicer_offset).
   * - L6
     - Benches loaded blocks with stand-in devices in place of the next
       stage.
     - minor
     - Every block bench instantiates its real next stage.
     - Bench ctle is loaded by four strongarm_slicer cells; benches rx_input
       and term load the pads with the real ctle and bias_gen: return loss
       16.06 dB worst (ff_cold, -40 C), Rdiff 98.5 to 102.2 ohm.
   * - L7
     - The lane read its eye at the slicer clock pin's vdd/2 crossing, 26 ps
       before the decision, and took its codes from stand-ins.
     - serious
     - The lane measures the data slicers' aperture in its own run at the
       corner (a data step swept against the clock-pin crossing) and reads
       the eye at the crossing plus that aperture. The trim code comes from
       term_cal in d_cosim against the replica and comparator on
       transistors, and code_i from rx_logic in Icarus closed around the
       model of that corner, and the log says so.
     - Bench lane: aperture of D0 37.3 ps (tt), 51.4 (ss_hot), 49.2
       (ss_cold), 28.6 ps (ff_cold) in the CI run of the first lane; at tt
       the logic locked at code 2 and the lane compared 296 bits with no
       error (lane run build/lane/tt, trim 14).
   * - L8
     - The channel test compared the netlist with the fitted ladder's own
       model over 5 ns, so the tails after 3 UI were never checked.
     - minor
     - The test compares the netlist's pulse with an FFT of the distributed
       trace's S21 over 20 UI, tails included.
     - tests/test_channel.py: peak within 2 %, each tail sample within
       0.5 % of the peak; a copy of the netlist pulse with its tail scaled
       by 1.05 must fail.
   * - L9
     - The lane drives the slicer input to about 0.76 V differential, beyond
       the CTLE's linear range, which a linear model would not predict.
     - serious
     - The model carries the CTLE's large-signal transfer from its DC sweep
       at the corner, applied to the linear slicer-input waveform.
     - Bench ctle prints its 1 dB compression point: 0.86 to 1.05 V of
       differential output over the corners, above the 0.6 V the finding
       assumed. Bench model prints the compression at the largest PRBS7
       input: 0.45 dB at tt and 1.08 dB at ss_cold (runs model and
       model_ss_cold).

5. Review of the interpolator change
====================================

Moving the interpolator decode into the logic was read once more before it
was built, and four findings (P1 to P4) are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A sampler bench at one code cannot find the worst spacing, because an
       I/Q error changes sign across each quadrant; the clk_ref divider
       loaded only the I receiver.
     - serious
     - Skew taken at codes 16 and 8; slope taken as the least over all 64
       codes; a dummy cml_to_cmos on the Q receiver, its gate held shut.
     - Bench sampler at both codes (section 4, L3); bench pi prints the
       least slope; spice/clocking.spice carries the dummy.
   * - P2
     - Nothing checks that each interpolator line comes straight from a
       flop, so a decode after the flops would pass the RTL bench.
     - serious
     - The flow counts line ports not driven by exactly one flop through
       buffers or inverters, held to 0.
     - rtl/pi_code.sv drives every line from its own flop (all 36 line bits
       are flop outputs in the Yosys netlist of rx_logic, read once). The
       flow and its line-port count are not built yet (pending item
       logic_flow).
   * - P3
     - The CI time was understated.
     - minor
     - Each bench timed at tt before it enters CI; the lane's cost is the
       figure to bring down.
     - Bench lane prints cpu_seconds_per_bit (section 4, L2). CI's wall
       time is recorded in section 6.
   * - P4
     - The Q slice was described both as rotated and as fed code_i + 16,
       which together would put Q 32 codes from I.
     - minor
     - Both slices are wired alike and the Q slice receives code_i + 16.
     - bonedge/interpolator.py (q_code, tests/test_interpolator.py); bench
       pi drives the Q slice 16 codes after the I slice; bench logic checks
       that the Q code stays code_i + 16 and locks in every case.

6. Runs of the review benches
=============================

The benches that cover the findings were run on the schematics with
`signoff sim signoff/lane.toml BENCH --corner CORNERS`, with `--samples N`
for the mismatch runs. Their figures are listed below, and the logs of the
term, clocking, demux and pi_boundary runs are in doc/runs. Rows of the
specification are also run by the sign-off at every corner they name.

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 34 24

   * - Finding
     - Bench
     - Corners run
     - Figure (schematic)
     - Verdict
   * - R1, L6
     - term
     - four corners
     - Rdiff 99.07 to 103.69 ohm with the pads at 1.1 and 1.3 V common mode,
       0.25 V swing, at -40, 27 and 105 C, real CTLE load, at the code that
       term_cal found in d_cosim against the comparator with its offset
       stored
     - holds, with the code from term_cal in d_cosim
   * - L6
     - rx_input
     - tt, ss_cold, ff_cold
     - return loss 16.06 dB worst (ff_cold, -40 C) with the real CTLE load
     - holds
   * - R2, L1
     - pi_boundary
     - four corners
     - every quadrant boundary both ways, one line per update: largest
       step 7.96 (tt), 7.93 (ss_hot), 8.06 (ss_cold) and 9.94 degrees
       (ff_cold), no extra crossing
     - holds
   * - L1, L3, L4
     - pi
     - four corners
     - INL 4.41, 3.06, 3.70 and 7.05 degrees; least step 2.50 degrees;
       least slope 2.53 mV/ps; common mode 1.30 to 1.39 V
     - holds
   * - R5, P1
     - clocking
     - four corners
     - clk_ref period 8.0000 ns with en low at every corner; ibias_ctle1
       off at 1.3e-8 uA or less; clock bias 19.4 to 19.8 uA in idle; I and
       Q receiver outputs alike within 0.001 ps with the dummy converter on
       Q; receiver output 607 to 663 mVppd at 1.24 to 1.47 V common mode
     - holds
   * - R6
     - demux
     - four corners
     - 0 errors in 20 words at each corner; worst setup 280.2 ps and worst
       hold 259.8 ps (both ff_cold) against the 150 ps rule
     - holds
   * - L5
     - ctle
     - four corners
     - output common mode 1.119 to 1.430 V; peaking 12.4 to 13.4 dB;
       1 dB compression at 0.86 to 1.05 V of output
     - holds within the slicers' 1.05 to 1.45 V
   * - L5
     - slicer
     - four corners; 32 samples at tt
     - offset at most 0.78 mV without mismatch at 1.05, 1.10, 1.20 and
       1.45 V;
       17.7 mV worst of 32 samples
     - holds
   * - R8, L3, P1
     - sampler
     - four corners; 16 samples at tt and ss_cold
     - skew 0.0027 UI worst without mismatch (codes 16 and 8); 0.0425 UI
       worst of 16 samples at tt, 0.0417 UI at ss_cold; converter
       duty-cycle error 3.8 ps (tt) against the 2.5 ps target
     - holds for the rows (ss_cold after the converter change of the note sampler_bank-mismatch-ss_cold); the duty-cycle target is missed and does not enter the spacings
   * - L2, L7, P3
     - lane
     - four corners
     - 0 errors in 296 PRBS7 bits at each corner with the codes from the
       logic on the model; eye 566.1 to 767.2 mV and 0.658 to 0.786 UI at
       the sampling instant; model eye within 5.27 to 13.68 %; 6.69 to
       8.18 CPU s a bit (CI run of commit 8b004f2)
     - rows hold; the lane's cost is over budget
   * - R2, R3, R4, R5, L1, P4
     - logic
     - once (RTL, no corner)
     - 10 cases run to their end with 0 failed checks; 13091 updates
       checked one line at a time; relock after idle 30.7 word clocks
       worst; reset test with 0 unknown outputs (run logic)
     - holds
   * - R7, L7, L9, C2
     - model
     - four corners
     - trim code from term_cal on transistors (15, 25, 22 and 4); tracking
       at 300 ppm either way with 0 errors in 204800 bits at each corner;
       relock 59 (tt), 61 (ss_hot), 64 (ss_cold) and 121 word clocks
       (ff_cold) against 64, with the anti-lock hop; CTLE compression
       0.45 dB at tt (runs model_pre at the four corners)
     - tracking holds; relock missed at ff_cold
   * - R7, L7
     - lane, codes from the logic
     - tt
     - code_i 2 from rx_logic around the model; 0 errors in 296 bits; eye
       625.2 mV and 0.708 UI; model eye 658.5 mV, 5.3 % from the
       transistors (lane run build/lane/tt, trim 14 given)
     - holds at tt

7. Changes after the readings
=============================

Three changes were made after the first lane's review, and none of them has
had a reading of its own. They are listed below with the runs that cover
them.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Change
     - Reason
     - Covered by
   * - Anti-lock hop in cdr_filter, with ee_vote counting edge samples that
       differ from two equal neighbouring bits, and register HOP
     - A wake at the anti-lock point got mixed votes through the acquire
       gears (208 word clocks at ss_hot).
     - Bench logic, case antilock_wake, RTL against the model loop word for
       word; bench model at the four corners (C2). The detector is nearly
       blind exactly at anti-lock at ff_cold, where the worst case took no
       hop.
   * - Comparator offset stored on capacitors in cal_comparator
     - The comparator's offset was -2.7 % and -6 % or more of the replica
       drop in two mismatch samples, against the 1.5 % budget.
     - Bench term at the four corners (R1); 16 mismatch samples of the
       comparator at tt, -0.46 to +0.60 % (doc/termination.md).
   * - Slicer input range from 1.05 V
     - The CTLE's output common mode fell to 1.093 V at the crossed corner
       ff_hot_rc_high.
     - Bench slicer at 1.05, 1.10, 1.20 and 1.45 V at the four corners and
       ff_hot_rc_high, 32 mismatch samples at tt (L5).

8. Review of the logic, model and corners
=========================================

The landed lane, logic and model were read once more after the corners, with
runs made for the reading (the lane at ss_cold with extra probes and supply
meters, pi and pi_boundary at ss_cold, 16 sampler mismatch samples at
ss_hot, the model at tt and ff_cold, the logic bench, a synthesis and static
timing estimate of rx_logic on the kit's standard cells, and the lane's final
deck at tt with parts removed and simulator settings changed). Its thirteen
findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - clk_word needs 18.25 ns at ss_100C_1v60 against 8 ns; the worst path
       runs from the early and late counts through the gain products to
       code_i, and 110 endpoints fail. term_cal's time-out compare needs
       9.65 ns on clk_ref.
     - fatal
     - Gain terms from registers loaded while the settings are static, the
       proportional and integral additions side by side, latency stated
       once and shared by the RTL, the model loop and the bench's
       reference; long compares and counts split or registered.
     - `make timing` (the flow's synthesis, OpenSTA at ss_100C_1v60 and
       ff_n40C_1v95 with a 5 % derate, ideal clocks): at commit 784bd00
       every clock has positive setup slack at the slow library (clk_word
       +0.291 ns, clk_ref +2.042 ns, clk_250 +0.916 ns). Loop latency of 5
       words in Lane logic, section 1.2; the logic bench compares RTL and
       model loop word for word (0 failures in 15 cases). The flow bench's
       slack rows are not built yet (pending flow rows).
   * - S2
     - clk_word leaves the divider flop directly, and a generated clock
       declared there crashes the flow's clock-tree synthesis.
     - serious
     - A kept clock buffer after the divider, with the generated clock
       declared at its output.
     - rtl/rx_clock_buffer.sv keeps a kit clock buffer after the divider,
       and flow/constraint.sdc declares clk_word at its output; `make
       timing` prints the pin. The flow's clock-tree synthesis is not run
       yet (pending item logic_flow).
   * - S3
     - With clk_250 stopped the sequencer stays in RUN with bias and clocks
       on for 2000 clk_ref cycles after a restart or idle request, and
       FREEZE waits for ever.
     - serious
     - A clk_ref time-out on every handshake of rx_seq, setting a status
       bit.
     - Logic bench cases 12 and 13 (clk_250 stopped at bring-up, at idle
       entry and before a restart), STATUS bit 6.
   * - S4
     - Gains and HOP written while frozen reach the loop three words after
       the first update.
     - serious
     - Settings carried into clk_word with the synchronised release of the
       freeze, while held static, with no word added to the wake.
     - Logic bench case 14 (GAINS and HOP written in bias settle and in
       idle, checked on the first update against the reference).
   * - S5
     - The logic bench's comparator decides on the rising edge of strobe,
       the cell on the falling edge; with term_cal's read wait cut to 0 the
       bench still passed.
     - serious
     - The bench model decides on the falling edge.
     - Logic bench case 15 and tests/test_logic_read_wait.py, which runs it
       on term_cal (passes) and on a copy with the read wait cut to 0
       (fails).
   * - S6
     - The channel ladder was fitted from the pulse's 50 % crossing, so its
       first precursor is 0.039 of the peak against 0.087 for the trace,
       and every eye, the model's and the lane's alike, is optimistic.
     - serious
     - Fit and check from 2 UI before the 50 % crossing to 20 UI after it,
       with cursors -2 and -1 each within 0.01 of the peak; netlist
       regenerated. Most of the trace's precursor came from its dielectric:
       a loss tangent held constant over frequency is not causal, and its
       pulse rose before a signal could cross the board at the speed of
       light. With a wideband Debye dielectric of the same permittivity and
       loss at 1 GHz the trace's cursor -1 is 0.042, which the ladder
       already nearly held, and the eyes rose slightly instead of falling
       (note channel-precursor).
     - tests/test_channel.py (a pulse with its precursor halved fails, the
       trace is causal); bench channel; bench lane and bench model at every
       corner on the refitted channel.
   * - S7
     - relock_time misses at ff_cold (121 word clocks against 64) and sits
       at exactly 64 at ss_cold.
     - serious
     - A hop rule with margin at every corner in the RTL, the model loop
       and the bench's reference together.
     - Vote margins of 4 for a step under a whole code and 5 for an
       integral step, gears of 21, 12 and 15 (note
       cdr_filter-relock-acquisition). Bench model at commit 30b64cf, 50
       wake cases a corner: 55, 58, 57 and 55 word clocks at tt, ss_hot,
       ss_cold and ff_cold, no error after relock. The aim of 56 is missed
       by 2 and 1 word clocks at ss_hot and ss_cold.
   * - S8
     - The phase table and aperture decks and the pi, pi_boundary and
       sampler benches left out the 30 fF clock-net wire estimates that
       rx_lane carries; at ss_cold the slicer clocks crossed 27 to 31 ps
       after the table's instants, and the edge votes of the transistor run
       were 98 late against 57 early.
     - serious
     - One include, spice/clock_wires.spice, placed by the lane, its phase
       table and aperture decks and the pi, pi_boundary and sampler
       benches; the lane prints the early and late votes of its own edge
       samples.
     - Benches pi, sampler and lane at every corner. With the loads the
       lane's votes were 49 early against 81 late at tt and 45 against 85
       at ss_cold (row vote_imbalance, within 0.5 either way), and the
       model's data phase lay within 5.8 ps of the lane's crossings (row
       model_phase_error).
   * - S9
     - The lane read neither its edge words nor its demux margins, and its
       energy left out the 3.2 mW that the on-chip clock terminations and
       receivers take from the bench clocks.
     - serious
     - The lane compares every edge bit between two equal data bits,
       prints the least latch margins, and counts the clock power in the
       energy rows.
     - Bench lane at every corner: 0 wrong edge bits of 126 (row
       edge_errors), least latch margins 214.5 ps of setup (tt) and 180.6
       ps of hold (ff_cold), and 14.59 pJ/bit at tt, 1.39 of it from the
       bench clocks (rows energy, energy_stretch).
   * - S10
     - Sampling skew under mismatch reached 0.0471 UI at ss_hot, where the
       interpolator's slope is least and no mismatch run was made.
     - serious
     - The own mismatch row also runs at ss_hot; a slicer offset trim is
       the later fix.
     - Own row sampling_skew_mismatch_ss_hot, 16 samples: 0.0503 UI, so
       the row stands in signoff/pending; ss_cold gives 0.0478 UI and tt
       0.0398 UI.
   * - S11
     - CI took 76 to 83 minutes on 8 cores and was forecast at 128 to 147
       minutes with the layout, the flow and the idle run.
     - serious
     - Breakpoint-free bench clocks in every deck, cheaper sampler and
       block decks, the lane in two runs side by side, a CPU budget for
       each bench.
     - doc/runs/ci-budget.md (budget against measured CPU); CI wall time;
       bench lane prints cpu_seconds_per_bit (4.0 to 4.5 s, own pending
       row lane_cost).
   * - S12
     - model_agreement compares amplitudes only, at instants taken from
       the transistor run, and doc/model.md gave stale figures.
     - minor
     - Own rows for the rms difference of the samples and the model's data
       phase against the lane's crossings; doc/model.md regenerated.
     - Bench lane at every corner (own rows model_rms_error, 26.6 to 33.3
       mV against 60 mV, and model_phase_error). The first run of the rows
       found the model's slicer input 10 to 14 ps early and up to 13 %
       high, because the CTLE's delay and compression under large signal
       with clocked slicers were missing, and model_agreement reached
       21.8 % at ss_cold; the model now fits both from a transient of the
       CTLE at the corner (note model-ctle-large-signal), and agreement is
       0.57 to 6.83 %.
   * - S13
     - The converter duty-cycle budget of 2.5 ps was missed, and the demux
       margin that it threatens was measured with cki from kit inverters.
     - minor
     - The duty budget is set from the demux's least latch margin, with the
       demux bench driven by the converter's own output.
     - Bench demux at every corner (doc/demux.md, own row
       demux_latch_margin): 225.8 ps least, which leaves cki a duty error
       of -200.9 to +206.8 ps against 3.3 to 16.8 ps measured.

The plan as changed for these findings was read once more, with nothing
simulated. Its five findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A settings round trip added to the freeze and one more word of loop
       latency would push relock at three corners past 64 word clocks, and
       the hop's hold of 22 words goes stale when the latency changes.
     - serious
     - No word added where the loop closes without it; a wake budget of at
       most 56 word clocks counted line by line; frozen words and the
       hop's hold derived from the stated latency.
     - Wake budget in Lane logic, section 2 (16 + 3 + 3 + 21 + 12, the
       fine gear's first line change at 56); LATENCY_WORDS = 5 in the model
       loop, imported by the bench's reference, with HOLD_WORDS and
       HOP_HOLD derived from it in the RTL and the model; settings carried
       with the release (S4) add no word. Bench model relock rows; logic
       bench cases 4, 11 and 14.
   * - Q2
     - A pending row covers every corner of its row, so a regression of
       relock_time at a corner where it is met would not fail CI.
     - serious
     - A project row holds relock_time at the corners where it is met.
     - relock_time is met at every corner (S7), so it stands in no pending
       row and the specification's row itself fails CI on a regression.
   * - Q3
     - The sampler decks are the largest consumer of CPU and the planted
       faults take 20 minutes of wall time.
     - serious
     - A CPU budget for each bench, faults and mismatch included, with the
       sampler deck cut first.
     - doc/runs/ci-budget.md; CI wall time.
   * - Q4
     - Two lane runs restarting PRBS7 from one state would compare the
       same bits twice, and separate lag searches could hide a slip.
     - serious
     - The second run continues the pattern from an even, word-aligned
       bit; both share one latency; the second core is declared.
     - Bench lane (bits compared, one latency); tests/test_lane.py.
   * - Q5
     - A 2-code dither budget cannot be met with the jitter tolerance row.
     - minor
     - Dither within 4 codes at every corner, gains chosen against
       tracking and jitter tolerance together.
     - Own row cdr_dither (at most 4 codes): bench model at commit 30b64cf
       gave 2.79, 2.36, 2.65 and 3.81 codes at tt, ss_hot, ss_cold and
       ff_cold, with jitter tolerance 0.344 to 0.375 UIpp at 1 MHz.
