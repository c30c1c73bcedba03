PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
LEAVES := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))

.PHONY: all netlists sim plots check test signoff clean

all: netlists

netlists: $(LEAVES)

# xschem leaves
# Parallel xschem runs lose their netlist without their own undo store and a $HOME/.xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }

sim: netlists
	signoff sim signoff/bias_pump.toml regulation --corner tt --at iload=10u --samples 0

# doc/plots.py makes the datasheet's PNG files from these runs
plots: netlists
	signoff sim signoff/bias_pump.toml startup --corner tt
	signoff sim signoff/bias_pump.toml regulation --corner tt --at iload=20u --samples 0
	PYTHONPATH=. $(PYTHON) doc/plots.py

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "$$config: signoff run took $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

check: netlists test signoff

clean:
	rm -rf build
