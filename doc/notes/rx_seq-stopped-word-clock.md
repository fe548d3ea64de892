# rx_seq: handshakes with no word clock

With clk_250 stopped, the sequencer could neither idle nor restart the lane. Its release and freeze handshakes waited on freeze_ack with no time limit, so RUN never honoured a request whose release had not been acknowledged, and FREEZE waited for ever for an acknowledge. The logic bench cases clock_stop_bring_up and clock_stop_idle_entry, run with `python3 -m bonedge.logic --case` on the RTL of commit 4a848e7, showed it. With clk_250 failed from reset, the sequencer stayed in RUN with bias and clocks on, and a restart had not reached BIAS 832 ns later. With clk_250 failed as idle was requested, IDLE had not been reached 832 ns later.

Each wait now ends after 64 clk_ref cycles and sets STATUS bit 6, and the sequence goes on to power down or to restart through BIAS. freeze_ack is read in order, so that a time-out cannot let a stale level through. The freeze counts only after a seen release, and the release counts only when freeze_ack falls after it has been seen high since the clocks started. While div_rst is high it presets the freeze synchroniser in clk_word, so a wake or restart after a freeze that timed out starts frozen as usual.

The first bench run after the change failed 2 checks in clock_stop_idle_entry. The scoreboard took the freeze of each update from the edge before it, and at the first edge after the repaired clock that was the last edge before the stop, with the loop unfrozen, while the preset had frozen it in between. The monitor now marks an edge before which the preset fell, and the scoreboard counts that update as frozen. Both cases then passed in the logic bench of this revision (0 of 39 and 0 of 37 checks failed), with relock 30.2 word clocks after the wake that followed a timed-out freeze.
