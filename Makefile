CONFIG := signoff/golockin_column.toml
BUILD := build

.PHONY: all rtl sequencer tcl-test column crossings layout extracted psrr noise-iq sweeps plots results test clean

all: rtl

# RTL for the d_cosim runs
rtl: $(BUILD)/rtl/sequencer_cosim.vvp

$(BUILD)/rtl/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $^

sequencer:
	tclsh benches/sequencer.tcl

tcl-test:
	status=0; for suite in tests/test_lockin.tcl tests/test_demod_noise.tcl tests/test_model.tcl tests/test_results.tcl; do tclsh $$suite || status=1; done; exit $$status

# Main job: the whole column at the typical corner, with its I/Q table
# A missed row still prints the table, and then fails the target.
column: rtl extracted
	signoff sim $(CONFIG) column --corner tt; status=$$?; \
	tclsh tcl/iq_table.tcl $(BUILD)/signoff/golockin_column.sim.column/spec/column/tt_iref_5e-08/run.log && exit $$status

# Shortest bench of each block at the crossed corners, outside CI
# Its table of results is recorded in doc/notes.rst, misses too.
crossings: rtl
	signoff run signoff/crossings.toml; status=$$?; \
	cp build/signoff/crossings/spec/table.md $(BUILD)/crossings.md 2>/dev/null; exit $$status

# Printed figures that no row gates, so signoff run leaves their benches out; recorded
# in doc/notes.rst and the datasheet
psrr: rtl extracted
	status=0; for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) psrr --corner $$corner --out $(BUILD)/signoff/golockin_column.sim.psrr.$$corner || status=1; done; \
	tclsh tcl/sim_table.tcl $(BUILD) psrr doc/psrr.rst "vdd_mv_per_pct=vdd (mV of ripple per 1%)" "vdd_logic_mv_per_pct=vdd_logic (mV of ripple per 1%)" || status=1; exit $$status

noise-iq: rtl extracted
	status=0; for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) noise_iq --corner $$corner --out $(BUILD)/signoff/golockin_column.sim.noise_iq.$$corner || status=1; done; \
	tclsh tcl/sim_table.tcl $(BUILD) noise_iq doc/noise_iq.rst "in_fa_rthz_model=Demodulated, model (fA/rtHz)" "vamp_uv_rms_model=I noise at vamp, model (uV rms)" || status=1; exit $$status

# Amplitude against reference current (model and extracted pixel, three corners) and
# against depth (model and pixel bench, tt), outside CI; then the datasheet's plots, which
# also read the column bench of the last signoff run
sweeps: rtl extracted
	tclsh tcl/sweeps.tcl $(CONFIG)

plots: layout
	tclsh doc/plots.tcl $(BUILD)
	$(PYTHON_EXE) layout/snapshot.py $(BUILD)/layout/pixel.gds doc/pixel_layout.png
	$(PYTHON_EXE) layout/snapshot.py $(BUILD)/layout/tile.gds doc/tile_layout.png
	$(PYTHON_EXE) layout/snapshot.py $(BUILD)/layout/bias.gds doc/bias_layout.png 200

# The results page from the reports of the last whole signoff run of every configuration
results:
	tclsh tcl/results.tcl $(BUILD) doc/results.rst

# Each block, the pixel, the 2 x 2 tile, the bias block and the readout from their Magic
# scripts, one session a cell, with the resistor layers that Magic leaves out and no
# timestamps, then the column, which reads their finished GDS (its own keeps Magic's
# timestamps); then the pixel's extraction, reduced for the benches (layout/reduce_pex.py)
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := photoreceptor ota gain_stage demodulator follower pixel tile bias readout

layout:
	mkdir -p $(BUILD)/layout
	rm -f $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
	for cell in $(LAYOUT_CELLS); do \
		LAYOUT_DIR=$(BUILD)/layout $(MAGIC) layout/$$cell.tcl < /dev/null || exit 1; \
		test -s $(BUILD)/layout/$$cell.gds || { echo "layout: no $$cell.gds"; exit 1; }; \
	done
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
	rm -f $(BUILD)/layout/column.gds
	LAYOUT_DIR=$(BUILD)/layout $(MAGIC) layout/column.tcl < /dev/null
	test -s $(BUILD)/layout/column.gds || { echo "layout: no column.gds"; exit 1; }

extracted: layout
	signoff extract signoff/pixel.toml pixel
	$(PYTHON_EXE) layout/reduce_pex.py $(BUILD)/extracted/pixel.spice $(BUILD)/extracted/pixel_reduced.spice $(BUILD)/extracted/pixel_neighbours.spice

# Every configuration runs, whatever the others' verdicts. The drawn blocks' configurations
# take a few minutes together, so they run beside the column's, and their logs are printed
# after it.
BLOCK_CONFIGS := pixel bias readout column
test: rtl extracted tcl-test sequencer
	status=0; \
	signoff run $(CONFIG) & column=$$!; \
	for config in $(BLOCK_CONFIGS); do \
		signoff run signoff/$$config.toml > $(BUILD)/$$config.signoff.log 2>&1 || status=1; \
	done; \
	wait $$column || status=1; \
	for config in $(BLOCK_CONFIGS); do cat $(BUILD)/$$config.signoff.log; done; \
	exit $$status

clean:
	rm -rf $(BUILD)
