# sampler_bank: missing shield lines in the buses

The first drawn bank had one vss line at the bottom of the CML bus and one at the bottom of the din bus, where three and two were meant. The script looked up each line's height by its name, so every vss line was drawn at the height of the first one. The extraction of commit 204f51e (`signoff extract signoff/sampler_bank.toml sampler_bank`, capacitance only) showed it: piq_p coupled 4.63 fF to pii_n and pii_p 4.45 fF to en_clk across the gaps where the shields should have been, and piq_n carried 27.0 fF against 23.3 to 23.7 fF on the other CML lines. The lines are now drawn by position. The next extraction gave 27.19 to 27.70 fF on the four CML lines and no coupling between the I and Q pairs above 0.3 fF.
