# ---------------------------------------------------------------------------
# Makefile   Pictrio netlists, figures and checks
# ---------------------------------------------------------------------------

BLOCKS   := mixer_core transconductor lo_buffer bias if_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := mixer_core transconductor lo_buffer if_buffer bias

.PHONY: all netlists model layout sim ramp_1ms crossings gain_mismatch ready_corners power_blocks model_sweeps iip3_transistors check test signoff clean

all: netlists model layout

netlists: $(NETLISTS)

model: build/model/pictrio.osdi

build/model/pictrio.osdi: model/pictrio.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.gds)

# the script writes the .mag, its generated device cells and the GDS
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout > build/layout/$*.log 2>&1
	@grep -q "^$* drc 0$$" build/layout/$*.log || { grep -iE "error|drc" build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# xschem can exit non-zero on a correct netlist, so the log and the file decide
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	-xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem $< > build/xschem/$*.log 2>&1
	@if grep -qiE '^(error|fatal)' build/xschem/$*.log; then cat build/xschem/$*.log; exit 1; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; cat build/xschem/$*.log; exit 1; }

sim: netlists model layout
	@for bench in conversion_gain noise offset bias_startup lo_loop load_loop enable model; do \
		signoff sim signoff/pictrio.toml $$bench --corner tt || exit 1; \
	done

# 1 ms supply ramp, too long for CI; CORNER=ss_cold and so on for the others
CORNER ?= tt
ramp_1ms: netlists
	signoff sim signoff/pictrio.toml bias_startup --corner $(CORNER) --at ramp_1ms=1 --out build/ramp_1ms/$(CORNER)

# shortest bench of each block at the corner crossings, too long for CI;
# every run's printout lands in build/crossings/CORNER.BENCH.log
CROSSINGS := ss_cold_lowrc ff_hot_low_highrc ss_hot_high
crossings: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		for bench in lo_loop load_loop bias_startup enable conversion_gain; do \
			signoff sim bench/crossings.toml $$bench --corner $$corner \
				--out build/crossings/$$corner/$$bench > build/crossings/$$corner.$$bench.log 2>&1; \
			echo "== $$corner $$bench (exit $$?)"; grep -E '^(row|$$bench )' build/crossings/$$corner.$$bench.log; \
		done; \
	done

# ten mismatch samples of the gain at tt, and ready at every corner, too
# long for CI; each prints its rows into build/long_runs/BENCH.log
gain_mismatch: netlists layout
	@mkdir -p build/long_runs
	signoff sim bench/long_runs.toml conversion_gain --corner tt \
		--out build/long_runs/conversion_gain > build/long_runs/conversion_gain.log 2>&1; \
		status=$$?; cat build/long_runs/conversion_gain.log; exit $$status

ready_corners: netlists layout
	@mkdir -p build/long_runs
	signoff sim bench/long_runs.toml enable \
		--out build/long_runs/enable > build/long_runs/enable.log 2>&1; \
		status=$$?; cat build/long_runs/enable.log; exit $$status

power_blocks: netlists layout
	@mkdir -p build/long_runs
	@for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim bench/long_runs.toml power_blocks --corner $$corner \
			--out build/long_runs/power_blocks_$$corner > build/long_runs/power_blocks_$$corner.log 2>&1 \
			|| { cat build/long_runs/power_blocks_$$corner.log; exit 1; }; \
		grep '^power_blocks' build/long_runs/power_blocks_$$corner.log; \
	done

# model gain against LO power (-6 dBm to +3 dBm) and model IIP3 at every
# corner, and the two-tone check on transistors at CORNER, too long for CI
model_sweeps: netlists model layout
	@mkdir -p build/long_runs
	signoff sim bench/long_runs.toml model_sweeps \
		--out build/long_runs/model_sweeps > build/long_runs/model_sweeps.log 2>&1; \
		status=$$?; cat build/long_runs/model_sweeps.log; exit $$status

iip3_transistors: netlists layout
	@mkdir -p build/long_runs
	signoff sim bench/long_runs.toml two_tone --corner $(CORNER) \
		--out build/long_runs/two_tone_$(CORNER) > build/long_runs/two_tone_$(CORNER).log 2>&1; \
		status=$$?; cat build/long_runs/two_tone_$(CORNER).log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists model layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: netlists model test signoff

clean:
	rm -rf build
