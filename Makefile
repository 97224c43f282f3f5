# ==============================================================================
# Makefile  Netlists, typical benches and the sign-off run
# ==============================================================================

CELLS      := bias preamp servo buffer overload
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
PYTHON     ?= python3
MAIN_BENCH := tone ac noise

.PHONY: all netlists typical test unit signoff layout layout_plot crossings equilibrium logic_rtl model_records clean

# ------------------------------------------------------------------------------
# Main job: netlists and the typical tone, ac and noise benches
# ------------------------------------------------------------------------------

all: netlists typical

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the rule checks that a .subckt came out.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/$(dir $@) -N $(notdir $@) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# A missed row is printed, not fatal here, since the sign-off run judges it. A
# bench that gives no figure fails.
typical: netlists layout
	@status=0; for bench in $(MAIN_BENCH); do \
	    signoff sim signoff/kedbandpreamp.toml $$bench --corner tt > build/$$bench.typical.log; \
	    grep -v '^Not a sign-off' build/$$bench.typical.log; \
	    ! grep -qE 'gave no value|exited with|ngspice:' build/$$bench.typical.log || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Preamp layout, drawn by a Magic script from its device table
# ------------------------------------------------------------------------------

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/preamp.gds build/extracted/preamp_merged.spice

# Magic exits 0 after a script error, so the rule checks the script's last line.
# Magic's rhigh lacks nSD and EXTBlock, which the second step adds.
build/layout/preamp.gds: layout/preamp.tcl layout/rhigh_layers.py
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl < /dev/null > build/layout/preamp.log 2>&1
	@grep -q '^preamp: ' build/layout/preamp.log || { grep -i error build/layout/preamp.log; rm -f $@; exit 1; }
	klayout -zz -r layout/rhigh_layers.py -rd gds=$@

# The channel's benches simulate Magic's extraction with each transistor's
# fingers joined; on the 338 fingers as drawn a transient ran 27 times slower.
build/extracted/preamp_merged.spice: build/layout/preamp.gds build/netlist/preamp.spice layout/merge_fingers.py
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) layout/merge_fingers.py build/extracted/preamp.spice $@

layout_plot: build/layout/preamp.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/preamp_layout.png

# ------------------------------------------------------------------------------
# Tests: measurement code, then every sign-off configuration whole
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .; \
	exit $$status

# ------------------------------------------------------------------------------
# Crossings outside CI, recorded in doc/design_notes.rst
# ------------------------------------------------------------------------------

CROSSINGS        := ss_cold_high ss_hot_low ff_cold_high ff_cold_low tt_hot_low ss_cold_passives ff_hot_passives
CROSSING_BENCHES := tone ac lg_buffer

# A missed row or a run with no state is printed, not fatal, so that every
# crossing is run and recorded.
crossings: netlists
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/sweeps.toml $$bench --corner $$corner --out build/signoff/crossing.$$corner.$$bench \
	        | grep -v '^Not a sign-off'; \
	done; done

# ------------------------------------------------------------------------------
# Free channel's DC state with the servo capacitors scaled, outside CI
# ------------------------------------------------------------------------------

EQUILIBRIUM_CORNERS := tt ss_cold ff_hot

# C_int and C_lp scaled down 100 times in area, so that the normal-mode loop
# settles within the offset bench's record when it reads the channel at 1 s.
build/equilibrium/servo.spice: build/netlist/servo.spice
	@mkdir -p $(dir $@)
	sed -e 's/^\(XCI .*\) w=316u l=316u/\1 w=31.6u l=31.6u/' \
	    -e 's/^\(XCL .*\) w=447u l=447u/\1 w=44.7u l=44.7u/' $< > $@
	@test $$(grep -cE '^XC[IL] .* w=(31.6u|44.7u)' $@) -eq 2 || { echo "C_int or C_lp not scaled in $@"; rm -f $@; exit 1; }

equilibrium: netlists layout build/equilibrium/servo.spice
	@for corner in $(EQUILIBRIUM_CORNERS); do for offset in 20m -20m; do \
	    signoff sim sweeps/equilibrium.toml equilibrium --corner $$corner --at electrode_offset=$$offset --at read_at=1 \
	        --out build/signoff/equilibrium.$$corner.$$offset | grep -v '^Not a sign-off'; \
	done; done

# ------------------------------------------------------------------------------
# Control logic's own sequence bench in Icarus, outside CI
# ------------------------------------------------------------------------------

logic_rtl: rtl/control.sv benches/logic/control_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o build/control_tb.vvp rtl/control.sv benches/logic/control_tb.sv
	vvp -n build/control_tb.vvp

# ------------------------------------------------------------------------------
# Long records on the channel model, outside CI
# ------------------------------------------------------------------------------

# MODEL_PARAMETERS may name a card that the model bench wrote for one corner.
model_records:
	python3 benches/model/records.py $(if $(MODEL_PARAMETERS),--parameters $(MODEL_PARAMETERS)) --out build/records

clean:
	rm -rf build
