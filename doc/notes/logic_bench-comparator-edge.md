# Logic bench: comparator decision edge

The bench's comparator decided on the rising edge of cal_strobe, while cal_comparator decides on the falling edge, two clk_ref cycles later. Its decision therefore reached term_cal's synchroniser early, and a search that read the comparator too soon still passed. The logic bench of commit 4a848e7 with tests/faults/term_cal_read_wait.patch applied (READ_WAIT cut from 2 to 0) passed cases bring_up, calibration_inside_rails and calibration_beyond_rails with no failure.

The bench's comparator now decides on the falling edge. The first run of the new case calibration_read_wait recorded twelve strobes where the search makes six. Icarus showed a zero-width low pulse on cal_strobe in the cycle that term_cal held it high, because the flop's default and held assignments both land in that time step, and the falling-edge trigger took it as a strobe. The comparator now acts only when cal_strobe is still low in the read-only phase of that step. In the logic bench of this revision the case passes on term_cal, and with the patch it fails 8 checks, and the whole bench 18.
