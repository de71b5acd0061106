# Brown-out reset macro

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bor_div bor_bias bor_cmp bor_clamp bor_por
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SEQ := build/seq/bor_seq.spice
DRAWN := bor_cmp bor_bias bor_clamp bor_por
CONFIGS := $(wildcard signoff/*.toml)
BENCH ?= brownout
CORNER ?= tt

export PDK_ROOT
export TMPDIR ?= /tmp

.PHONY: all views layout picture curves mismatch sim unit test clean

all: views layout
	signoff sim signoff/bor.toml brownout --corner tt

views: $(NETLISTS) $(SEQ)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

build/seq/bor_seq.v: rtl/bor_seq.sv scripts/seq_synth.tcl
	yosys -q -c scripts/seq_synth.tcl

$(SEQ): build/seq/bor_seq.v scripts/seq_spice.tcl
	tclsh scripts/seq_spice.tcl $< $@

layout: $(DRAWN:%=build/layout/%.gds) build/layout/bor_cmp.png

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/bor_cmp.png: build/layout/bor_cmp.gds layout/bor_cmp_png.py
	klayout -zz -r layout/bor_cmp_png.py

picture: build/layout/bor_cmp.png
	cp $< doc/bor_cmp.png

# Runs for the datasheet's curves, then the PNG files in doc/
CURVES := build/curves
curves: views layout
	rm -rf $(CURVES)
	signoff sim signoff/bor.toml trip --corner tt,ss_cold,ff_hot --samples 0 --at temp=-40,27,85,125 --out $(CURVES)/trip
	signoff sim signoff/bor.toml trim --corner tt,ss_cold,ff_hot --out $(CURVES)/trim
	signoff sim signoff/bor.toml brownout --corner tt --out $(CURVES)/brownout
	signoff sim signoff/bor.toml collapse --corner tt --at floor_v=0 --at rest=1u --out $(CURVES)/collapse
	signoff sim signoff/bor.toml wake --corner tt --out $(CURVES)/wake
	# idd_active and idd_active_worst miss at some of these points (the first is judged only at
	# tt, 1.8 V, the second is the unmet stretch row), so this run's exit status is ignored;
	# scripts/curves.py fails on any run that printed no current.
	-signoff sim signoff/bor.toml idd --corner tt,ss_cold,ff_hot --at vdd=1.71,1.8,1.9,1.98 --out $(CURVES)/idd
	python3 scripts/curves.py $(CURVES) doc

# 300 fixed-seed samples of the trip bench at tt, summed up in build/mismatch/summary.md and
# drawn in doc/mismatch.png
MISMATCH := build/mismatch
mismatch: views layout
	signoff sim signoff/bor.toml trip --corner tt --samples 300 --out $(MISMATCH)
	tclsh scripts/mismatch.tcl $(MISMATCH)/spec/trip > $(MISMATCH)/summary.md
	cat $(MISMATCH)/summary.md
	python3 scripts/mismatch_plot.py $(MISMATCH)/spec/trip doc/mismatch.png

sim: views layout
	signoff sim signoff/bor.toml $(BENCH) --corner $(CORNER)

unit:
	@status=0; for t in $(wildcard tests/*.test); do echo "tclsh $$t"; tclsh $$t || status=1; done; exit $$status

test: views layout unit
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
