# savquad build and checks
PYTHON ?= python3
# run_minutes of the modulator bench at tt by hand, with other runs side by side, see the README
MODULATOR_MINUTES := 72
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/corners.toml signoff/savquad.limits.toml,$(CONFIGS))

.PHONY: all gmid sequencer test unit logic modulator crossings signoff lock clean

all: gmid sequencer

# gm/ID tables that the device sizes quote
gmid: build/gmid/nmos.csv
build/gmid/nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# sequencer onto kit cells
sequencer: build/sequencer/sequencer.spice
build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh build/sequencer

# tests of the measuring code, the model and the logic
test: unit logic

unit:
	$(PYTHON) -m pytest -q

logic: sequencer
	bash benches/logic.sh

# whole modulator at the typical corner, with its spectrum
modulator: all
	@echo "The whole modulator runs 608 clock cycles on transistors, in ten segments: about $(MODULATOR_MINUTES) minutes at tt on one core."
	signoff sim signoff/savquad.toml modulator --corner tt
	$(PYTHON) tools/plot_spectrum.py build/signoff/savquad.sim.modulator doc/modulator_tt_spectrum.png

# each block's short benches once at the crossings beyond CI's corners, outside CI
CROSSING_BENCHES := ota_ac ota_loop comparator bootstrap clocks trim_match settle startup
CROSSING_CORNERS := ss_cold_1v32,ff_hot_1v08,ss_hot_bcs,ff_cold_wcs
crossings: all
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
			> build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
	done; exit $$status

# every configuration, whole
signoff: all
	@for config in $(SIGNOFF_CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
