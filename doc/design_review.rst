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
     - Bench term: Rdiff at the chosen code with the pads at 1.1 and 1.3 V
       common mode and 0.25 V swing (row term_rdiff). The code comes from a DC
       run of the legs until the replica and comparator are built.
   * - R2
     - Binary codes flip up to six bits at once at quadrant boundaries, so
       the interpolator phase jumps by up to 180 degrees for the bit skew.
     - serious
     - Thermometer unit cells, pair sign changed only at zero weight, codes
       registered on the other slice's clock, one step per update.
     - Bench pi_boundary: every quadrant boundary both ways with skewed code
       bits, printing the largest phase step and any extra crossing. The
       one-step limit in the logic is not built yet.
   * - R3
     - Lowering en_clk at an arbitrary phase cuts a pulse about one idle entry
       in eight and can flip a held integral or code bit.
     - serious
     - Freeze handshake before en_clk falls, latch clock gate in cml_to_cmos,
       freeze lifted four word clocks after wake.
     - The latch gate is built in cml_to_cmos. The handshake, the logic bench
       and the gate transient at several phases are not built yet.
   * - R4
     - Five search steps give 32 outcomes for 33 situations, so a termination
       beyond the low rail looks like code 0.
     - serious
     - One more comparison at the result; failure only when a rail code still
       asks outward; the rail code is kept with the status bit.
     - Not built yet (term_cal and the logic bench).
   * - R5
     - clk_ref came from a receiver that idle unbiased, so the sequencer lost
       its clock and could never wake.
     - serious
     - Clock receivers and the /8 run on ibias_on, which no enable turns off.
     - Bench clocking: bias_gen with en low, printing the clk_ref period.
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
     - Not built yet (the model; row model_agreement).
   * - R8
     - Duty-cycle error enters the falling-edge spacings: E1 to D1 reaches
       0.07 UI against the 0.05 UI limit.
     - serious
     - Skew taken over all four spacings, duty-cycle correction in the
       converters, converters inside the sampler bank.
     - Bench sampler: the bank driven from CML clocks, worst of the four
       spacings (rows sampling_skew and sampling_skew_mismatch).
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
       The register option is not built yet.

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
     - Codes are sent in Gray code, so one bit changes per step, and decoded
       after the capturing register in pi_decoder.
     - pi_decoder takes Gray code; bench pi_boundary skews the code bits
       against the capturing edge. The logic's Gray-coded flops are not built
       yet.
   * - C2
     - The relock count started after the wake-up settling, so 40 word clocks
       of settling and 24 of acquisition read as 24 against the limit of 64.
     - serious
     - The relock figure counts from the wake request to lock, settling,
       clock enable and freeze release included; the settle count comes
       from a transistor wake-up run at every corner.
     - Not built yet (model row relock_time, sequencer, wake-up run).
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
     - Polarity fixed in term_leg and the lane's trim search. term_cal and
       its d_cosim bench are not built yet.

4. Runs of the review benches
=============================

The benches that cover the findings were run on the schematics at tt
(1.80 V, 27 C) with `signoff sim signoff/lane.toml BENCH --corner tt`. Their
figures are listed below. The other corners of these benches were not run,
except where the sign-off run covers a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 8 16 46 30

   * - Finding
     - Bench
     - Figure at tt (schematic)
     - Verdict
   * - R1
     - term
     - Rdiff 98.9 to 101.0 ohm with the pads at 1.1 and 1.3 V common mode,
       0.25 V swing, at -40, 27 and 105 C
     - holds; calibration itself not built
   * - R2
     - pi_boundary
     - every quadrant boundary crossed both ways with skewed code bits: no
       step above 5.7 degrees. The bench's own jumps of 15 codes between its
       blocks reverse a pair that carries 15 units, which gives a runt and
       max_step_deg = 228, extra_crossings = 4
     - open: the bench must reach each boundary through steps that never
       reverse a loaded pair, as the loop does
   * - R5
     - clocking
     - clk_ref period 8.0000 ns with en low; ibias_ctle1 off at 3e-7 uA;
       clock bias 19.8 uA in idle
     - holds
   * - R6
     - demux
     - 0 errors in 20 words; worst setup 340.6 ps, worst hold 269.9 ps
       against the 150 ps rule
     - holds at tt; slow and fast corners argued on paper only
   * - R8
     - sampler
     - skew 0.000 UI nominal, 0.037 UI worst of 16 mismatch samples;
       converter duty-cycle error 3.1 ps against the 2.5 ps target
     - holds for the rows; the duty-cycle target is missed, and does not
       enter the spacings because every slicer fires on a rising edge
