PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
LEAVES := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))

CORE_LEAVES := pump_stage level_detector

.PHONY: all netlists lvs-netlist layout sim plots characteristics spectra crossings mismatch power charge check test signoff clean

all: netlists

netlists: $(LEAVES)

lvs-netlist: build/lvs/vbb_core.spice

layout: build/layout/vbb_core.gds

# xschem leaves
# Parallel xschem runs lose their netlist without their own undo store and a $HOME/.xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }

# LVS netlist of the drawn core
# Estimate capacitors carry lvs_ignore=open and leave this netlist. Anything left that is
# not a kit device or one of the two leaves fails the build, since LVS cannot match it.
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1; set top_is_subckt 1' -o build/lvs $< >build/lvs/$*.log 2>&1
	@test -s $@ || { cat build/lvs/$*.log; echo "xschem wrote no LVS netlist for $<"; exit 1; }

build/lvs/vbb_core.spice: spice/vbb_core.spice $(CORE_LEAVES:%=build/lvs/%.spice)
	cat $^ | grep -v '^\.end$$' >$@.tmp
	@awk '/^[*+]/ || /^[ \t]*$$/ || /^\.(subckt|ends)/ {next} \
	  /^[Xx]/ {model = ""; for (i = 2; i <= NF && $$i !~ /=/; i++) model = $$i; \
	    if (model ~ /^sky130_fd_pr__/ || model == "pump_stage" || model == "level_detector") next} \
	  {print "$@: not a kit device: " $$0; bad = 1} END {exit bad}' $@.tmp
	mv $@.tmp $@

# Drawn core
# Magic runs in build/layout so that the device cells it generates land there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/vbb_core.gds: layout/vbb_core.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vbb_core.tcl >vbb_core.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/vbb_core.log; echo "Magic wrote no GDS for vbb_core"; exit 1; }

sim: netlists lvs-netlist layout
	signoff sim signoff/bias_pump.toml regulation --corner tt --at iload=10u --samples 0

# doc/plots.py makes the datasheet's PNG files from these runs, and doc/layout_plot.py
# the picture of the drawn core with the Python that has the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

plots: netlists lvs-netlist layout
	-signoff sim signoff/bias_pump.toml startup --corner tt
	-signoff sim signoff/bias_pump.toml regulation --corner tt --at iload=20u --samples 0
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/vbb_core.gds doc/vbb_core_layout.png

# The datasheet's electrical-characteristics table, from the last make check
characteristics:
	$(PYTHON) sweeps/characteristics.py build/signoff/bias_pump/spec/values.csv doc/characteristics.rst

# SPECTRA
# The model bench fits the model at the five corners. spectra.py sweeps it over 0 to 25 uA
# and compares its spur with the regulation bench's records at 10 and 20 uA.
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_cold

spectra: netlists lvs-netlist layout
	-signoff sim signoff/bias_pump.toml model --corner $(CORNERS) --out build/spectra/model
	-signoff sim signoff/bias_pump.toml regulation --corner tt --at iload=10u,20u --samples 0 --out build/spectra/regulation
	PYTHONPATH=. $(PYTHON) sweeps/spectra.py build/spectra --plots doc >build/spectra/table.rst
	@cat build/spectra/table.rst

# CROSSINGS AND MISMATCH
# Recorded sweeps outside CI. A missed row must not stop the sweep, so the tables are
# written whatever signoff sim returns, and summary.py fails when a run can't be read.
CROSSINGS := ss_high_cold,ss_high_hot,sf_high_cold,sf_high_hot,fs_high_cold,fs_high_hot,ff_low_cold,ss_low_hot,ss_cold_passives_low,ff_hot_passives_high
HIGH_SUPPLY := ss_high_cold,ss_high_hot,sf_high_cold,sf_high_hot,fs_high_cold,fs_high_hot

crossings: netlists
	-signoff sim sweeps/crossings.toml pump clock detector mirror loop --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks
	-signoff sim sweeps/crossings.toml regulation --corner $(HIGH_SUPPLY) --at iload=20u --samples 0 --out build/crossings/ripple
	$(PYTHON) sweeps/summary.py crossings build/crossings/blocks/spec --extra detector.sample_ns --extra loop.stroke_ns >build/crossings/blocks.rst
	$(PYTHON) sweeps/summary.py crossings build/crossings/ripple/spec --extra regulation.strokes_per_burst >build/crossings/ripple.rst
	@cat build/crossings/blocks.rst build/crossings/ripple.rst

# The 100 samples run on the schematic with wire-load estimates, since an extracted
# 0 uA run takes twice as long. CI's 12-sample row runs on the extracted core.
mismatch: netlists
	-signoff sim sweeps/schematic.toml regulation --corner tt,ss_cold,ff_hot --at iload=0,25u --samples 100 --out build/mismatch
	$(PYTHON) sweeps/summary.py mismatch build/mismatch/spec >build/mismatch/table.rst
	@cat build/mismatch/table.rst

# SUPPLY BY BLOCK
# The power bench instances the four leaf schematics, each on its own vcc source, and
# averages over whole limit cycles. Recorded, outside CI.
power: netlists
	-signoff sim sweeps/power.toml power --corner tt --at iload=0,10u,20u --samples 0 --out build/power
	PYTHONPATH=. $(PYTHON) sweeps/power.py build/power/spec >build/power/table.rst
	@cat build/power/table.rst

# The charge bench integrates one stroke of copies of the clock driver and the pump stage
# with a 0 V meter on every device terminal at vcc. signoff empties its --out folder and
# refuses one holding other files, so the runs go to build/charge/sim, beside the copies.
METERED := build/charge/clock_driver_metered.spice build/charge/pump_stage_metered.spice

build/charge/%_metered.spice: build/xschem/%.spice sweeps/meter.py
	$(PYTHON) sweeps/meter.py $< $@

charge: $(METERED)
	-signoff sim sweeps/charge.toml charge --corner tt --samples 0 --out build/charge/sim
	PYTHONPATH=. $(PYTHON) sweeps/charge.py build/charge/sim/spec >build/charge/table.rst
	@cat build/charge/table.rst

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists lvs-netlist layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "$$config: signoff run took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

check: netlists lvs-netlist layout test signoff

clean:
	rm -rf build
