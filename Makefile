# alamon make targets
PYTHON ?= python3
CORNER ?= tt
VDD ?=
TEMP ?=
SAMPLES ?= 200

corner_args = --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: typical corner mismatch testmode sensor crossings test signoff clean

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

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/alamon.toml

clean:
	rm -rf build
