CONFIG := signoff/iso_baseline.toml
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
CROSSINGS := ss_cold_fast_supply,ff_hot_slow_supply,tt_rc_high,tt_rc_low,ss_rc_low,ff_rc_high,ss_cold_rc_low
SEED ?= 1
RATE ?= 0.5e6 1e6 2e6 3e6 4e6
SIGNOFF ?= signoff
PYTHON ?= python3
# The layout script needs klayout.db; PYTHON_EXE has it on the build machine.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

# BUILT INPUTS
# Benches that instantiate iso_baseline run on its extracted layout, and the powerup and gates
# benches on iso_cfg's gate netlist. Targets name the files, so a second run redoes neither.
GDS := build/gds/iso_baseline.gds
GATES := build/flow/iso_cfg.sp

.PHONY: typ corners crossings mc psrr layout extract layout_png lef curves datasheet flow logic model rate pytest test clean

typ: $(GDS)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --out build/typ

# LONGER RUNS, RECORDED IN results/
corners: $(GDS) $(GATES)
	mkdir -p results build
	$(SIGNOFF) sim $(CONFIG) typ ac offset train psrr power loop powerup aggressor noise op gains fvf \
		--corner $(CORNERS) --samples 0 --out build/corners | tee build/corners.log
	$(PYTHON) tools/record.py build/corners "make corners" build/corners.log > results/corners.md

# The recharge bench also runs at ss_cold, where the init switch is slowest, so that the page
# carries its worst case beside the crossings.
crossings: $(GDS) $(GATES)
	mkdir -p results build
	$(SIGNOFF) sim benches/crossings.toml op gains typ ac offset train psrr loop powerup noise fvf recharge \
		--corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log
	$(SIGNOFF) sim benches/crossings.toml recharge --corner ss_cold --samples 0 \
		--out build/crossings_ss_cold | tee build/crossings_ss_cold.log
	$(PYTHON) tools/record.py build/crossings "make crossings" build/crossings.log \
		--also build/crossings_ss_cold build/crossings_ss_cold.log > results/crossings.md

mc:
	mkdir -p results build
	$(SIGNOFF) sim $(CONFIG) mc --corner tt --samples 200 --seed $(SEED) --out build/mc | tee build/mc.log
	$(PYTHON) tools/record.py build/mc "make mc SEED=$(SEED)" build/mc.log > results/mc.md

psrr: $(GDS)
	mkdir -p results build
	$(SIGNOFF) sim $(CONFIG) psrr --out build/psrr | tee build/psrr.log
	$(PYTHON) tools/record.py build/psrr "make psrr" build/psrr.log > results/psrr.md

# LAYOUT
# One script draws every leaf and the assembled iso_baseline into build/gds.
layout: $(GDS)

# The script writes iso_baseline.gds after every leaf.
$(GDS): layout/iso_layout.py $(wildcard cells/*.spice)
	$(LAYOUT_PYTHON) layout/iso_layout.py build/gds

# The extracted netlist of iso_baseline, then the benches that run on it at tt.
extract: $(GDS)
	$(SIGNOFF) extract signoff/iso_layout.toml iso_baseline --out build/extract
	$(SIGNOFF) sim $(CONFIG) typ ac train psrr --corner tt --out build/extract_sim

# The picture of the drawn shaper in doc/, committed with this target's script.
layout_png: $(GDS)
	$(LAYOUT_PYTHON) tools/layout_png.py build/gds/iso_baseline.gds doc/layout.png

# VIEWS
# The LEF abstract of iso_baseline for the pixel tile.
lef: $(GDS)
	$(LAYOUT_PYTHON) tools/lef.py build/gds/iso_baseline.gds build/lef/iso_baseline.lef

# The datasheet's curves in doc/curves, each naming the run that made it. A missed row does not
# stop the runs, and tools/curves.py fails on any data file that a run left out.
curves: $(GDS)
	rm -rf build/curves
	mkdir -p build/curves
	$(SIGNOFF) sim benches/curves.toml typ ac_curve psrr_curve --corner $(CORNERS) --samples 0 \
		--out build/curves/corners | tee build/curves/corners.log
	$(SIGNOFF) sim benches/curves.toml loop linearity --corner tt --out build/curves/tt | tee build/curves/tt.log
	$(PYTHON) tools/curves.py build/curves/corners build/curves/tt --rate results/rate.md --name "make curves" --out doc/curves

# The datasheet's electrical table from a whole sign-off run, and its curves. The rate curve
# reads results/rate.md, which make rate writes.
datasheet: $(GDS) lef $(GATES) curves
	$(SIGNOFF) run $(CONFIG) | tee build/datasheet.log
	$(PYTHON) tools/datasheet_table.py --date $$(date +%F) --command "signoff run $(CONFIG)" --out doc/datasheet_table.rst

# BEHAVIOURAL MODEL
# The model fitted and compared with the extracted shaper at every corner, then the
# count-rate sweep through it at tt, recorded in results/.
model: $(GDS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --out build/model

rate: $(GDS)
	rm -rf build/rate
	mkdir -p results build/rate
	for rate in $(RATE); do \
		ISO_RATE=$$rate $(SIGNOFF) sim $(CONFIG) rate --corner tt --out build/rate/$$rate | tee build/rate/$$rate.log; \
	done
	$(PYTHON) tools/rate_table.py build/rate "make rate" $(RATE) > results/rate.md

# CONFIGURATION REGISTER
# iso_cfg through the stock flow, then its gate netlist in SPICE for the powerup and gates benches.
flow: $(GATES)

$(GATES): rtl/iso_cfg.sv flow/config.mk flow/iso_cfg.sdc flow/post_cts.tcl flow/run.sh flow/netlist.tcl
	flow/run.sh

logic:
	tb/run.sh

# CHECKS
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest layout lef flow
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
