# prbs_check: Icarus sensitivity warnings

Icarus 13.0 printed five "constant selects in always_* processes are not
fully supported" warnings for the checker's word loop, which shifted a local
history variable inside always_comb. The loop moved into a function that a
continuous assignment calls, which Icarus, Verilator and Yosys all read
without a warning. The logic is unchanged.
