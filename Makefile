# ============================================================================
# Makefile            Jaspur build, simulation and tests
# ============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON    ?= python3

CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlist ramp-netlist rtl sim test clean sequencer-bench crossed restart layout \
        ramp-diff pwmcomp-diff balance-diff

all: netlist rtl ramp-netlist

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem writes the top level as a commented subcircuit, so the markers are
# restored here for the decks and signoff.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.xschem.spice $(CURDIR)/$<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/xschem/$*.xschem.spice > $@.tmp
	grep -q '^\.subckt $* ' $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------

RTL := rtl/sequencer.sv

rtl: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: $(RTL) benches/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

SIM_DIR := build/signoff/jaspur.sim.converter/spec/converter/tt_vdd_3.3

sim: all deps
	signoff sim signoff/jaspur.toml converter --corner tt --at vdd=3.3
	$(PYTHON) scripts/plot_converter.py $(SIM_DIR)/converter_wave.txt build/converter_tt.png

test: all deps build/rtl/sequencer_tb.vvp
	vvp -n build/rtl/sequencer_tb.vvp | tee build/sequencer_bench.log
	grep -qx 'failures = 0' build/sequencer_bench.log
	grep -qx 'unknown_outputs = 0' build/sequencer_bench.log
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Sequencer bench
# ----------------------------------------------------------------------------

sequencer-bench: build/rtl/sequencer_tb.vvp
	vvp -n $<

build/rtl/sequencer_tb.vvp: $(RTL) tb/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ----------------------------------------------------------------------------
# Crossed corners of the block benches, outside CI
# ----------------------------------------------------------------------------

CROSSED_BENCHES := erramp loop pwmcomp_diff lvlshift driver ramp_match
CROSSED_CORNERS := ss_hot,ff_cold,ss_bcs,ff_wcs

crossed: all
	@mkdir -p build
	signoff sim signoff/extra/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	    -j 4 --out build/crossed 2>&1 | tee build/crossed.log

# ----------------------------------------------------------------------------
# Restart of en into a charged output at each corner, outside CI
# ----------------------------------------------------------------------------

restart: all
	@mkdir -p build
	signoff sim signoff/extra/restart.toml restart --corner tt,ss_cold,ff_hot \
	    -j 3 --out build/restart 2>&1 | tee build/restart.log

# ----------------------------------------------------------------------------
# Differential ramp and its comparator on their own benches, outside CI
# ----------------------------------------------------------------------------

ramp-diff: all
	@mkdir -p build
	signoff sim signoff/extra/ramp_diff.toml ramp_dac --corner tt,ss_cold,ff_hot \
	    -j 3 --out build/ramp_dac 2>&1 | tee build/ramp_dac.log
	signoff sim signoff/extra/ramp_diff.toml ramp_diff --corner tt,ss_cold,ff_hot \
	    -j 3 --out build/ramp_diff 2>&1 | tee build/ramp_diff.log

pwmcomp-diff: all
	@mkdir -p build
	signoff sim signoff/extra/pwmcomp_diff.toml pwmcomp_diff --corner tt,ss_cold,ff_hot \
	    -j 3 --out build/pwmcomp_diff 2>&1 | tee build/pwmcomp_diff.log

balance-diff: all
	@mkdir -p build
	signoff sim signoff/extra/balance_diff.toml balance_diff --corner tt,ss_cold,ff_hot \
	    --at duty=0.498,0.502 -j 6 --out build/balance_diff 2>&1 | tee build/balance_diff.log

# ----------------------------------------------------------------------------
# Differential ramp as one netlist, for signoff/ramp.toml
# ----------------------------------------------------------------------------

# The hand-written level, its DAC and their leaves, with the estimated wire
# loads, until the core is drawn.
RAMP_DIFF_LEAVES := $(patsubst %,build/xschem/%.spice,ramp_ref ramp_sbase ramp_sunit ramp_sbinary \
                    ramp_bridge ramp_cm ramp_centre lvlshift)

ramp-netlist: build/spice/ramp_diff.spice

build/spice/ramp_diff.spice: spice/ramp_diff.spice spice/ramp_dac.spice $(RAMP_DIFF_LEAVES)
	@mkdir -p $(@D)
	cat spice/ramp_diff.spice spice/ramp_dac.spice $(RAMP_DIFF_LEAVES) > $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Single-ended ramp layout, drawn through Magic, outside CI
# ----------------------------------------------------------------------------

# The analog top no longer instances this core; the script is where the
# differential core's layout is to be drawn.

RAMP_LEAVES := $(patsubst %,build/xschem/%.spice,ramp_ref ramp_unit ramp_binary ramp_steer ramp_vcen)

layout: build/layout/ramp.gds build/spice/ramp.spice

build/layout/ramp.gds: layout/ramp_layout.py spice/ramp.spice $(RAMP_LEAVES)
	$(PYTHON) layout/ramp_layout.py build/layout

# The drawn ramp carries its own wiring, so the wire loads are left out.
build/spice/ramp.spice: spice/ramp.spice $(RAMP_LEAVES)
	@mkdir -p $(@D)
	grep -vi ' cparasitic ' spice/ramp.spice > $@.tmp
	cat $(RAMP_LEAVES) >> $@.tmp
	mv $@.tmp $@
