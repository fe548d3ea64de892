# ------------------------------------------------------------------------------
# Makefile  Build and check the Bonedge receiver lane
# ------------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt
JOBS     ?= $(shell nproc)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
REVIEWS    := term rx_input ctle slicer sampler pi pi_boundary clocking demux
CROSSED    := term rx_input ctle slicer clocking pi demux sampler
CROSSINGS  := ff_hot_low ff_hot_rc_high ff_cold_rc_high ss_cold_rc_low ss_hot_rc_low
CROSS_JOBS ?= 3

.PHONY: all setup tools xschem layout channel rtl timing lane test signoff pending reviews crossed plots cpu clean

all: setup xschem layout channel rtl build/term_cal.vvp build/bench/sampler_drivers.spice

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/setup.stamp

# Every Python step takes the stamp as an order-only prerequisite, so that a
# parallel build never runs one before pip has installed its packages.
build/setup.stamp: requirements.txt | tools
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@touch $@

# The machine provides the EDA tools; a missing one stops the build here.
tools:
	@for tool in ngspice xschem magic netgen signoff iverilog vvp verilator yosys; do \
	    command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A"; exit 1; }

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

xschem: $(NETLISTS)

# Parallel xschem runs can cut a netlist short unless undo is kept in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@! grep -iE 'not found|error' build/xschem/$*.log || (rm -f $@; false)
	@grep -q '^\*\*\.ends' $@ || (echo "$@: netlist cut short"; rm -f $@; false)

# ------------------------------------------------------------------------------
# Sampler bank layout
# ------------------------------------------------------------------------------

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := strongarm_slicer cml_to_cmos sampler_bank
LAYOUTS      := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))

layout: $(LAYOUTS)

# Each script draws one cell in build/layout and writes its .mag and GDS there.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "$@: not written"; false; }

build/layout/sampler_bank.gds: build/layout/strongarm_slicer.gds build/layout/cml_to_cmos.gds

# The drawn bank's own configuration lists only its drawn cells, so its
# sampler bench reads the receivers, divider, interpolator slices and bias
# that drive it from their schematics as subcircuits of its own.
BANK_DRIVERS := clk_receiver clk_div pi_slice bias_gen

build/bench/sampler_drivers.spice: $(patsubst %,build/xschem/%.spice,$(BANK_DRIVERS)) bonedge/subcircuits.py | build/setup.stamp
	$(PYTHON) -m bonedge.subcircuits --output $@ $(filter %.spice,$^)

# ------------------------------------------------------------------------------
# Calibration logic for d_cosim
# ------------------------------------------------------------------------------

# The term bench runs this in ngspice's d_cosim. Icarus needs a time scale for
# it, which the command file gives so that the source keeps none of its own.
build/term_cal.vvp: rtl/term_cal.sv
	@mkdir -p $(@D)
	@printf '+timescale+1ns/1ps\n' > build/term_cal.cmd
	iverilog -g2012 -Wall -c build/term_cal.cmd -s term_cal -o $@ $<

# ------------------------------------------------------------------------------
# Lane logic
# ------------------------------------------------------------------------------

RTL     := $(wildcard rtl/*.sv)
HD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Synthesis and lint of the whole top. A warning of either tool fails it.
# read_slang defines SYNTHESIS, so the kit's clock buffer is read as a cell.
rtl: $(RTL)
	@mkdir -p build/rtl
	yosys -q -e '.*' -l build/rtl/yosys.log -p "read_liberty -lib $(HD_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib; read_slang $(RTL); hierarchy -top rx_logic; synth -top rx_logic; check -assert" > /dev/null
	verilator --lint-only -Wall --top-module rx_logic $(RTL)

# ------------------------------------------------------------------------------
# Logic timing estimate
# ------------------------------------------------------------------------------

FLOW_WORK    := $(CURDIR)/build/flow
FLOW_MAKE     = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=1
FLOW_NETLIST := $(FLOW_WORK)/results/sky130hd/rx_logic/base/1_2_yosys.v

# The stock flow's synthesis, then OpenSTA at the slow and fast libraries. The
# flow's synthesis is cleaned first because it does not follow config.mk.
timing: | build/setup.stamp
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: FLOW_HOME=$(FLOW_HOME)"; exit 1; }
	@mkdir -p build/timing
	@$(FLOW_MAKE) clean_synth > build/timing/synth.log 2>&1
	@echo "synthesis of rx_logic in the flow, log build/timing/synth.log"
	@$(FLOW_MAKE) synth >> build/timing/synth.log 2>&1 || { tail -20 build/timing/synth.log; exit 1; }
	$(PYTHON) -m bonedge.timing --netlist $(FLOW_NETLIST) --sdc flow/constraint.sdc --out build/timing

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# The committed netlist must be the generator's output.
channel: build/channel/channel.spice
	cmp build/channel/channel.spice channel/channel.spice

build/channel/channel.spice: bonedge/channel.py | build/setup.stamp
	@mkdir -p $(@D)
	$(PYTHON) -m bonedge.channel --output $@

# ------------------------------------------------------------------------------
# Lane at one corner
# ------------------------------------------------------------------------------

lane: all
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out build/sim/lane

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest
	$(MAKE) --no-print-directory signoff

# The drawn bank's run goes beside the lane's, on two more processes, and its
# report follows the lane's.
BANK_JOBS ?= 2

signoff:
	@mkdir -p build/signoff
	@(signoff run signoff/sampler_bank.toml -j $(BANK_JOBS) > build/signoff/sampler_bank.log 2>&1; echo $$? > build/signoff/sampler_bank.status) & \
	signoff run signoff/lane.toml -j $(JOBS); status=$$?; wait; \
	cat build/signoff/sampler_bank.log; bank=$$(cat build/signoff/sampler_bank.status); \
	$(MAKE) --no-print-directory pending; [ $$status -eq 0 ] && [ "$$bank" = 0 ]

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . | sed 's/^/  /'

# ------------------------------------------------------------------------------
# CPU of each bench at one corner
# ------------------------------------------------------------------------------

# One run of each bench at the corner, nominal, timed with its children. The
# sign-off gives each run one core; the lane's two transistor runs are the
# exception. Logged under doc/runs/cpu.
CPU_BENCHES := channel term rx_input ctle slicer sampler pi pi_boundary clocking demux logic model lane

cpu: $(addprefix cpu-,$(CPU_BENCHES))

cpu-%: all
	@mkdir -p doc/runs/cpu build/cpu
	@/usr/bin/time -f "$* $(CORNER): %e s wall, %U s user, %S s system" -o build/cpu/$*.time \
	    signoff sim signoff/lane.toml $* --corner $(CORNER) --samples 0 -j 1 --out build/cpu/$* > build/cpu/$*.log 2>&1; \
	    status=$$?; cat build/cpu/$*.log build/cpu/$*.time > doc/runs/cpu/$*.$(CORNER).txt; \
	    echo "exit $$status" >> doc/runs/cpu/$*.$(CORNER).txt; cat build/cpu/$*.time

# ------------------------------------------------------------------------------
# Benches at one corner while designing
# ------------------------------------------------------------------------------

# Other cells' failures are not this bench's, so the netlists are built with -k.
bench-%:
	-@$(MAKE) -k --no-print-directory xschem
	signoff sim signoff/lane.toml $* --corner $(CORNER) --out build/sim/$*

# Review benches, one run each at the corner, logged under doc/runs.
reviews: all
	@mkdir -p doc/runs
	@for bench in $(REVIEWS); do \
	    signoff sim signoff/lane.toml $$bench --corner $(CORNER) --out build/sim/$$bench > doc/runs/$$bench.$(CORNER).txt 2>&1; \
	    echo "$$bench: exit $$?" | tee -a doc/runs/$$bench.$(CORNER).txt; done

# Crossed corners, one run of each bench at each, logged under doc/runs/crossed.
# Each run keeps to one core, and CROSS_JOBS of them run side by side.
crossed: all
	@mkdir -p doc/runs/crossed
	@for bench in $(CROSSED); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	xargs -P $(CROSS_JOBS) -L 1 sh -c 'log=doc/runs/crossed/$$0.$$1.txt; start=$$(date +%s); \
	    signoff sim benches/crossed.toml $$0 --corner $$1 --samples 0 -j 1 --out build/sim/crossed_$$0_$$1 > $$log 2>&1; \
	    status=$$?; echo "$$0 at $$1: exit $$status, $$(( $$(date +%s) - start )) s wall, ended $$(date -u +%FT%TZ)" | tee -a $$log'

plots: all
	$(PYTHON) -m bonedge.channel --plot --output build/channel/channel.spice
	$(PYTHON) -m bonedge.lane --plot doc/plots/eye_tt.png

clean:
	rm -rf build
