# RTO delta-sigma modulator

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sdm rtl unit layout plots signoff test clean crossings power-up wake-up overload mismatch model rd2-trim input-cm \
	spectrum offset-64 slow-ramp results

all: test

# Whole-circuit run at one corner, printing the weighted bitstream mean
sdm: rtl
	signoff sim signoff/rto_sdm.toml sdm_dc --corner $(CORNER)

# The decimator for ngspice's d_cosim, which sdm_dc loads from $ROOT/build/rtl
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/decimator.vvp rtl/decimator.sv

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

# Drawn cells, always redrawn (a few seconds). Magic exits 0 even when a
# script fails, so each GDS is removed first and must be there afterwards.
DRAWN_CELLS := ota1_core level_shifter rto_dac bias comparator ota2_core

layout:
	mkdir -p build/layout
	@for cell in $(DRAWN_CELLS); do \
		rm -f build/layout/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		(cd build/layout && $(MAGIC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1); \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# Pictures for the documents: the drawn cells side by side at one scale, ota1_core alone
# (still shown in the README and datasheet), then the model at every corner and its SNDR in
# 5 kHz at tt, ota1's loop gain and the DAC pulses at tt, plotted by model/plots.py
plots: layout
	mkdir -p doc/plots
	$(PYTHON_KLAYOUT) layout/plot_layout.py doc/plots/drawn_cells.png $(DRAWN_CELLS:%=build/layout/%.gds)
	rm -rf build/plots
	signoff sim -j 3 --out build/plots signoff/rto_sdm.toml model --corner tt,ss_cold,ff_hot
	signoff sim -j 1 --out build/plots-loop signoff/rto_sdm.toml ota1_loop --corner tt
	signoff sim -j 1 --out build/plots-dac signoff/rto_sdm.toml dac_isi --corner tt
	mkdir -p build/plots/spec/ota1_loop build/plots/spec/dac_isi
	ln -sfn ../../../plots-loop/spec/ota1_loop/tt build/plots/spec/ota1_loop/tt
	ln -sfn ../../../plots-dac/spec/dac_isi/tt build/plots/spec/dac_isi/tt
	$(PYTHON) -m model.plots build/plots/spec doc/plots

# Model bench at one corner
model: layout
	signoff sim -j 1 signoff/rto_sdm.toml model --corner $(CORNER)

# Rd2 for the best worst-corner SNDR: the model bench at every corner, then a sweep of
# the model alone on their block figures
rd2-trim: layout
	rm -rf build/rd2-trim
	signoff sim -j 3 --out build/rd2-trim signoff/rto_sdm.toml model --corner tt,ss_cold,ff_hot
	$(PYTHON) -m model.trim build/rd2-trim/spec/model

# Unit tests of the measurement code
unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration, whole
signoff: layout rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: rtl unit signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# doc/results.md from the tables that the last `make test` left in build/signoff
results:
	$(PYTHON) doc/results.py build/signoff doc/results.md

# One-off runs outside CI, each from a scratch configuration under build/

# Passives against devices: resistors and capacitors high with fast devices, low with slow ones.
# The ratioed level shifter also runs with slow nfets against fast pfets at the top of vdig.
crossings: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[corner]]' 'name = "ff_hot_rc_high"' 'process = "ff"' 'vdd = 1.1' 'temp = 70' \
		'res = "high"' 'cap = "high"' 'params = {vrefp = 0.8, vrefn = 0.1, vdig = 1.6}' \
		'[[corner]]' 'name = "ss_cold_rc_low"' 'process = "ss"' 'vdd = 0.9' 'temp = 0' \
		'res = "low"' 'cap = "low"' 'params = {vrefp = 0.8, vrefn = 0.1, vdig = 1.95}' \
		'[[corner]]' 'name = "sf_cold"' 'process = "sf"' 'vdd = 0.9' 'temp = 0' \
		'params = {vrefp = 0.8, vrefn = 0.1, vdig = 1.95}' > build/cross.toml
	@for bench in bias_start ota1_loop ota2_loop dac_isi comparator; do \
		for corner in ff_hot_rc_high ss_cold_rc_low; do \
			signoff sim -j 1 build/cross.toml $$bench --corner $$corner || exit 1; \
		done; \
	done
	signoff sim -j 1 build/cross.toml level_shifter --corner sf_cold

# References up 10 us before vdd, and vdd dipping to 0.3 V under the references
power-up: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[bench]]' 'name = "power_up"' 'deck = "bench/power_up.sp"' \
		'post = "python3 -m bench.power_up_post"' 'minutes = 15' \
		'[[bench]]' 'name = "power_dip"' 'deck = "bench/power_dip.sp"' \
		'post = "python3 -m bench.power_dip_post"' 'minutes = 20' > build/power_up.toml
	signoff sim -j 1 --out build/power-up build/power_up.toml power_up --corner tt,ss_cold,ff_hot
	signoff sim -j 1 --out build/power-dip build/power_up.toml power_dip --corner tt,ss_cold,ff_hot

# pd high for 20 us in mid-run, falling just after clk rises and just after phi falls
wake-up: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[bench]]' 'name = "wake_up"' 'deck = "bench/wake_up.sp"' \
		'post = "python3 -m bench.wake_up_post"' 'minutes = 20' > build/wake_up.toml
	signoff sim -j 1 --out build/wake-up-clk-$(CORNER) build/wake_up.toml wake_up --corner $(CORNER) --at pdphase=0
	signoff sim -j 1 --out build/wake-up-phi-$(CORNER) build/wake_up.toml wake_up --corner $(CORNER) --at pdphase=0.6

# +1.2 FS for 40 cycles, then +0.25 FS, at the slow and cold corner
overload: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[bench]]' 'name = "overload"' 'deck = "bench/overload.sp"' \
		'post = "python3 -m bench.overload_post"' 'minutes = 60' > build/overload.toml
	signoff sim -j 1 build/overload.toml overload --corner ss_cold

# vdd, vdig and both references ramped together over 200 us at +0.25 FS, with the clocks
# running from the start at the level of the ramp, at the slow and cold corner
slow-ramp: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[bench]]' 'name = "slow_ramp"' 'deck = "bench/slow_ramp.sp"' \
		'post = "python3 -m bench.slow_ramp_post"' 'minutes = 90' > build/slow_ramp.toml
	signoff sim -j 1 --out build/slow-ramp build/slow_ramp.toml slow_ramp --corner ss_cold

# The whole circuit at the low end of the input common-mode range, where the OTA tails have least room
input-cm: layout rtl
	signoff sim -j 1 --out build/input-cm signoff/rto_sdm.toml sdm_dc --corner ss_cold --at vicm=0.40

# sdm_dc at tt over 16 fixed-seed mismatch samples, at +0.25 FS and at zero input, two runs at a time.
# The zero-input run misses the +0.25 FS rows by design, so its status is ignored. The summary
# still fails on any sample that printed no mean.
mismatch: layout rtl
	signoff sim -j 2 --out build/mismatch/quarter signoff/rto_sdm.toml sdm_dc --corner tt --samples 16
	-signoff sim -j 2 --out build/mismatch/zero signoff/rto_sdm.toml sdm_dc --corner tt --samples 16 --at vin=0
	$(PYTHON) -m bench.mismatch build/mismatch/quarter/spec/sdm_dc build/mismatch/zero/spec/sdm_dc

# Transistor-level spectrum at tt and ff_hot, side by side, then the model bench at both corners
# and the model's range over 64 records against each transistor record, with the datasheet's plot.
# Each transistor run takes about 35 minutes on one thread.
spectrum: layout
	@mkdir -p build
	@printf '%s\n' 'include = ["signoff/rto_sdm.toml"]' \
		'[[bench]]' 'name = "spectrum"' 'deck = "bench/spectrum.sp"' \
		'post = "python3 -m bench.spectrum_post"' 'minutes = 600' > build/spectrum.toml
	rm -rf build/spectrum build/spectrum-model
	signoff sim -j 2 --out build/spectrum build/spectrum.toml spectrum --corner tt,ff_hot
	signoff sim -j 1 --out build/spectrum-model signoff/rto_sdm.toml model --corner tt,ff_hot
	$(PYTHON) -m model.spectrum_check build/spectrum-model/spec/model build/spectrum/spec/spectrum \
		--corner tt,ff_hot --plot doc/plots/spectrum.png

# ota1's offset over 64 fixed-seed mismatch samples at tt
offset-64: layout
	rm -rf build/offset-64
	signoff sim -j 1 --out build/offset-64 signoff/rto_sdm.toml offset --corner tt --samples 64

clean:
	rm -rf build
