# alamon make targets
PYTHON ?= python3
CORNER ?= tt
VDD ?=
TEMP ?=
SAMPLES ?= 200
CHANNEL ?=
DOSE ?=
CODE ?= 4

corner_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: typical corner mismatch testmode sensor crossings trim-table seq flow test signoff signoff-sram layout extract plot clean
.PHONY: model model-dose model-temp model-trim datasheet

typical:
	$(PYTHON) scripts/run_bench.py benches/readout.sp --corner tt

corner:
	$(PYTHON) scripts/run_bench.py benches/readout.sp $(corner_args)

mismatch:
	signoff sim signoff/alamon.toml mismatch --samples $(SAMPLES)

testmode:
	$(PYTHON) scripts/run_bench.py benches/testmode.sp $(corner_args)

sensor:
	$(PYTHON) scripts/sensor_ztc.py
	$(PYTHON) scripts/run_bench.py char/check_resistor.sp --corner ss --temp 70
	$(PYTHON) scripts/run_bench.py char/check_resistor.sp --corner ff --temp 0

crossings:
	$(PYTHON) scripts/crossings.py

trim-table:
	$(PYTHON) scripts/trim_table.py

seq:
	scripts/seq_sim.sh seq_bench
	scripts/seq_sim.sh seq_reset

flow:
	flow/run.sh

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/alamon.toml

signoff-sram:
	signoff run signoff/alamon_sram.toml

# draw the core
# Magic waits for a prompt after a failed script, so its input is /dev/null. The pad pair is
# simulated from its own extraction with the schematic's rs_int on every diode: the kit's
# sub-nanohm diode resistance made the 2 us HBM transient of the extracted pair take 6 min
# instead of 6 s.
diode_rs_int = $(shell sed -nE 's/.*sky130_fd_pr__diode_.* rs_int=([0-9.]+).*/\1/p' cells/pad_pair.spice | head -1)

layout:
	mkdir -p build/layout
	for cell in tid_sensors pad_pair kelvin_mux; do \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl \
	    < /dev/null > build/layout/$$cell.log 2>&1 || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds was not written"; tail -20 build/layout/$$cell.log; exit 1; }; \
	  echo "layout: build/layout/$$cell.gds"; \
	done
	signoff extract signoff/alamon_core.toml pad_pair -D pad_extraction= --out build/layout/extract --to build/layout/extract
	test -n "$(diode_rs_int)"
	sed -E '/sky130_fd_pr__diode_/s/$$/ rs_int=$(diode_rs_int)/' build/layout/extract/pad_pair.spice > build/layout/pad_pair.spice
	@echo "layout: build/layout/pad_pair.spice"

extract: layout
	signoff run signoff/alamon_core.toml
	signoff run signoff/alamon.toml

# the datasheet's table and curves, from the last sign-off run (CHECKOUT, default this one)
CHECKOUT ?= .
datasheet: build/model/characterisation_tt.json
	$(PYTHON) scripts/datasheet_table.py --checkout $(CHECKOUT)
	$(PYTHON) scripts/datasheet_plots.py --checkout $(CHECKOUT)

plot: layout
	klayout -zz -r layout/plot.py

# the model, characterised from the schematics at CORNER when its file is missing
model_args = --channel "$(CHANNEL)" --dose "$(DOSE)" --temp "$(TEMP)" --code "$(CODE)" --corner $(CORNER)

model:
	@$(PYTHON) -m model.predict $(model_args) --check-only
	@$(MAKE) --no-print-directory build/model/characterisation_$(CORNER).json
	@$(PYTHON) -m model.predict $(model_args)

# the cells the decks characterise, and the code that writes the decks and runs them
MODEL_CELLS = $(foreach cell,tid_sensors kelvin_mux pad_pair mirror ota buffer,cells/$(cell).spice)
MODEL_SOURCES = model/decks.py model/characterisation.py scripts/run_bench.py

build/model/characterisation_%.json: $(MODEL_CELLS) $(MODEL_SOURCES)
	$(PYTHON) -m model.characterisation --corner $* --out $@

model-dose model-temp model-trim: model-%: build/model/characterisation_$(CORNER).json
	$(PYTHON) -m model.records $* --corner $(CORNER)

clean:
	rm -rf build
