# savquad build and checks
PYTHON ?= python3
# run_minutes of the modulator bench at tt (signoff sim with four to ten other runs side by side), see the README
MODULATOR_MINUTES := 55
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/corners.toml signoff/savquad.limits.toml,$(CONFIGS))

DRAWN := ota comparator stage1_network bias_mirror

.PHONY: all gmid sequencer events layout extract layout_png plots test unit logic flow cases modulator crossings signoff lock clean

all: gmid sequencer events layout extract

# gm/ID tables that the device sizes quote
gmid: build/gmid/nmos.csv
build/gmid/nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build/gmid

# sequencer onto kit cells
sequencer: build/sequencer/sequencer.spice
build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.sh scripts/gate_netlist.py
	bash scripts/synth_sequencer.sh build/sequencer

# event-driven views of the pure logic, which the whole-circuit benches simulate
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
events: build/events/sequencer_events.spice build/events/clock_generator_events.spice
build/events/sequencer_events.spice: build/sequencer/sequencer.spice scripts/gate_netlist.py spice/clock_generator.spice
	$(PYTHON) scripts/gate_netlist.py events build/sequencer/sequencer_gates.v $(STDCELL) $@
build/events/clock_generator_events.spice: spice/clock_generator.spice scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py delay spice/clock_generator.spice $(STDCELL) $@

# drawn blocks, and the switch that two of them hold
layout: $(DRAWN:%=build/layout/%.gds)
build/layout/%.gds: layout/%.py layout/kit.py layout/bootstrap_switch.py
	$(PYTHON) layout/$*.py

# Magic's netlist of each drawn block, its parallel fingers merged back into one device each,
# which the whole circuit and the block benches of signoff/savquad.toml simulate
# ota_core is the OTA with its regulator sense pins open, drawn by the same script
build/layout/ota_core.gds: build/layout/ota.gds

# ota_core and bias_mirror are extracted through the OTA's configuration, which holds both
config_of = $(if $(filter ota_core bias_mirror,$1),ota,$1)

extract: $(DRAWN:%=build/extracted/%.merged.spice) build/extracted/ota_core.merged.spice
build/extracted/%.merged.spice: build/layout/%.gds $(wildcard spice/*.spice) scripts/merge_fingers.py | sequencer
	signoff extract signoff/$(call config_of,$*).toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# small pictures of the drawn blocks for the README
layout_png: layout
	for cell in $(DRAWN); do klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$cell.gds \
		-rd png=doc/layout_$$cell.png -rd size=600; done

# pictures of the datasheet, each from the run that it names; a missing run stops the target
MODULATOR_RUN ?= build/signoff/savquad.sim.modulator
MODEL_RUN ?= build/signoff/model_tt
plots: layout_png
	$(PYTHON) tools/plot_spectrum.py $(MODULATOR_RUN) doc/modulator_tt_spectrum.png
	$(PYTHON) tools/plot_sndr.py $(MODEL_RUN) doc/model_tt_sndr.png
	$(PYTHON) tools/plot_image.py $(MODEL_RUN) doc/model_tt_image.png

# tests of the measuring code, the model and the logic
test: unit logic

unit:
	$(PYTHON) -m pytest -q

logic: sequencer
	bash benches/logic.sh

# digital top through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash benches/flow.sh

# stimulus and expected words of the down-converter testbench
cases:
	$(PYTHON) tools/logic_cases.py

# whole modulator at the typical corner, with its spectrum
modulator: all
	@echo "The whole modulator runs 576 clock cycles on transistors, its logic as events, in segments of 64: about $(MODULATOR_MINUTES) minutes at tt on one core."
	@mkdir -p build; log=build/signoff/savquad.sim.modulator/spec/modulator/tt/command.log; \
	signoff sim signoff/savquad.toml modulator --corner tt > build/modulator.log 2>&1 & sim=$$!; \
	shown=""; while kill -0 $$sim 2>/dev/null; do \
		sleep 15; line=$$(grep -E '^(cycles up to|segment from)' $$log 2>/dev/null | tail -n 1); \
		if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "$$line"; shown=$$line; fi; \
	done; wait $$sim; status=$$?; cat build/modulator.log; exit $$status
	$(PYTHON) tools/plot_spectrum.py build/signoff/savquad.sim.modulator doc/modulator_tt_spectrum.png

# each block's short benches once at the crossings beyond CI's corners, outside CI
CROSSING_BENCHES := ota_ac ota_loop comparator bootstrap clocks trim_match settle_loop startup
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
