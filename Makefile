# weightcap-bandpass

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/channel.toml
CORE := signoff/core.toml
CROSSINGS := runs/crossings.toml
CROSSING_CORNERS := slow_cold_high_supply fast_hot_low_supply slow_cold_cap_low fast_hot_cap_high
CROSSING_BENCHES := ota_dc pres op supply mc ac_low ac_high bands noise_low noise_high \
                    loop_low loop_high func thd_low thd_high trim trim_steps model
SIGNOFF_CORNERS := tt slow_cold fast_hot
TRIM_RUNS := build/trim
RANGE ?= low
JOBS ?= $(shell nproc)

.PHONY: all venv test typ noise mc check gds extracted layout crossings trim-records settled-mismatch model model-records datasheet clean tools range

all: check

# check the tools that come with the machine
tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A"; exit 1; }

# install the Python packages
$(VENV)/.done: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q --upgrade pip
	$(PYTHON) -m pip install --no-cache-dir -q -e .
	touch $@

venv: $(VENV)/.done

range:
	@case "$(RANGE)" in low|high) ;; *) echo "error: RANGE must be low or high, not '$(RANGE)'"; exit 2;; esac

test: venv
	$(PYTHON) -m pytest -q tests

# draw the core
gds: venv
	$(PYTHON) layout/core.py

# extract it and merge its parallel fingers for the channel benches
extracted: gds
	signoff extract $(CORE) core
	$(PYTHON) layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice

typ: range tools venv extracted
	signoff sim $(CONFIG) ac_$(RANGE) thd_$(RANGE) --corner tt --samples 0 -j $(JOBS)
	signoff sim $(CONFIG) supply --corner tt --samples 0 --at range_v=$(if $(filter high,$(RANGE)),1.8,0) -j $(JOBS)

noise: range tools venv extracted
	signoff sim $(CONFIG) noise_$(RANGE) --corner tt -j $(JOBS)

mc: tools venv extracted
	signoff sim $(CONFIG) mc --corner tt -j $(JOBS)

# draw the core, sign it off, and print DRC, LVS and the wiring of the sensitive nets
layout: tools venv gds
	signoff run $(CORE); status=$$?; \
	$(PYTHON) -c 'import json; checks = json.load(open("build/signoff/core/report.json"))["checks"]; \
	  [print("{}: {}, {}".format(name, item["status"], item["text"])) for name in ("drc", "lvs") for item in checks[name]["items"]]' \
	  && $(PYTHON) layout/wiring.py build/signoff/core/netlists/core.spice && exit $$status

# every bench at the crossings that the sign-off corners leave out; recorded, not run in CI.
# sim runs every row at each crossing, also rows that CI holds at one corner only (supply_code31
# at tt), so a corner can end non-zero here; its log holds every figure for the record.
crossings: tools venv extracted
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo "crossings: $$corner ended with status $$?"; grep -v '^row .*, met' build/crossings/$$corner.log; \
	done

# trim records outside CI: f0 at every code, the trim deck over mismatch at the two
# extremes, the supply against code, and RANGE switching with the codes of both bands.
# A row that misses here is recorded, not fatal, because sim pools every point of a bench
# under each row (the low-band supply row sees the high-band points too).
trim-records: tools venv extracted
	mkdir -p $(TRIM_RUNS)
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(CONFIG) trim_steps --corner $$corner --at every=1 --samples 0 -j $(JOBS) \
	    --out $(TRIM_RUNS)/codes_$$corner > $(TRIM_RUNS)/codes_$$corner.log 2>&1; \
	  tail -n 3 $(TRIM_RUNS)/codes_$$corner.log; \
	done
	for corner in slow_cold fast_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner --samples 20 -j $(JOBS) \
	    --out $(TRIM_RUNS)/mismatch_$$corner > $(TRIM_RUNS)/mismatch_$$corner.log 2>&1; \
	  tail -n 12 $(TRIM_RUNS)/mismatch_$$corner.log; \
	done
	-signoff sim $(CONFIG) supply --corner tt --at trim=0,8,16,24,31 --at range_v=0,1.8 --samples 0 -j $(JOBS) \
	  --out $(TRIM_RUNS)/supply > $(TRIM_RUNS)/supply.log 2>&1
	grep '^supply' $(TRIM_RUNS)/supply.log
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(CONFIG) func --corner $$corner --at trim_low=0,16,31 --at trim_high=0,16,31 --samples 0 -j $(JOBS) \
	    --out $(TRIM_RUNS)/func_$$corner > $(TRIM_RUNS)/func_$$corner.log 2>&1; \
	  grep '^func' $(TRIM_RUNS)/func_$$corner.log; \
	done

# fout's settled mean over mismatch at ff, 70 C and 1.62 V, where G3's pair has least margin
settled-mismatch: tools venv extracted
	mkdir -p build/settled
	signoff sim $(CONFIG) thd_low thd_high --corner fast_hot --at vdd=1.62 --samples 20 -j $(JOBS) \
	  --out build/settled/fast_hot_low_supply > build/settled/fast_hot_low_supply.log 2>&1; \
	  status=$$?; tail -n 20 build/settled/fast_hot_low_supply.log; exit $$status

check: tools venv test extracted
	@echo "Items still open (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CORE)
	signoff run $(CONFIG)

# the state-space model from the newest block simulation, made first where there is none
REDUCED := build/extracted/core_reduced.spice
ARGS ?=

$(REDUCED):
	$(MAKE) extracted

model: tools venv $(REDUCED)
	$(PYTHON) -m bandpass.report --simulate-missing $(ARGS)

# model records of both bands at the sign-off corners, for the datasheet
model-records: tools venv $(REDUCED)
	for corner in tt slow_cold fast_hot; do \
	  $(PYTHON) -m bandpass.report --simulate-missing --corner $$corner --sweep up,down --records build/model || exit 1; \
	done

# sign-off runs for the datasheet, made where there are none
build/signoff/core/report.json:
	$(MAKE) tools venv extracted
	signoff run $(CORE)

build/signoff/channel/report.json:
	$(MAKE) tools venv extracted
	signoff run $(CONFIG)

# plots, datasheet and README results from the last sign-off runs and the model records
datasheet: venv build/signoff/core/report.json build/signoff/channel/report.json model-records
	$(PYTHON) doc/plot_response.py build/signoff/channel/spec
	$(PYTHON) doc/plot_thd.py --model build/model
	$(PYTHON) doc/plot_noise.py --model build/model
	$(PYTHON) doc/plot_sweep.py --model build/model --run build/signoff/channel
	$(PYTHON) doc/plot_trim.py --records $(TRIM_RUNS)
	$(PYTHON) -m bandpass.datasheet --run build/signoff/channel --core build/signoff/core \
	  --model build/model --trim $(TRIM_RUNS) --out doc/datasheet.md --readme README.md

clean:
	rm -rf build spec
