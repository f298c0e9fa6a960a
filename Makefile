# weightcap-bandpass

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/channel.toml
CORE := signoff/core.toml
MACRO := signoff/macro.toml
BLOCKS := core bias buffer
LAYOUTS := core bias buffer macro
CONFIGS := channel $(LAYOUTS)
CROSSINGS := runs/crossings.toml
CROSSING_CORNERS := slow_cold_high_supply fast_hot_low_supply slow_cold_cap_low fast_hot_cap_high
CROSSING_BENCHES := ota_dc pres op supply mc ac_low ac_high bands noise_low noise_high \
                    loop_low loop_high func thd_low thd_high trim trim_steps model
SIGNOFF_CORNERS := tt slow_cold fast_hot
TRIM_RUNS := build/trim
RANGE ?= low
IBIAS ?= 20n
GMIN ?= 1e-12
WIDE ?= 0
TYP_AT = --at ibias=$(IBIAS) --at gmin=$(GMIN) --at trim=16 --at vdd=1.8
JOBS ?= $(shell nproc)

.PHONY: all venv test typ noise mc check gds extracted core-extracted lef macro-wiring wiring wiring-check wiring-compare signoff-runs layout crossings trim-records settled-mismatch model model-records datasheet tune tuning-sweep bank-settings bank clean tools range tune-records g3-balance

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

# draw the blocks and the macro
gds: venv
	$(PYTHON) layout/core.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/buffer.py
	$(PYTHON) layout/channel.py

# extract the blocks and merge their parallel fingers for the channel benches
extracted: gds
	for block in $(BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block || exit 1; \
	  $(PYTHON) layout/reduce.py build/extracted/$$block.spice build/extracted/$${block}_reduced.spice || exit 1; \
	done

# the core alone, for faults that touch only the core
core-extracted: venv
	$(PYTHON) layout/core.py
	signoff extract $(CORE) core
	$(PYTHON) layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice

# the macro's abstract for place and route
lef: gds
	$(PYTHON) layout/lef.py

# wiring that the macro adds between its blocks, as the channel that the benches simulate
macro-wiring:
	mkdir -p build/wiring
	signoff extract $(MACRO) channel
	$(PYTHON) layout/wiring.py build/extracted/channel.spice $(foreach block,$(BLOCKS),--leaf $(block)=build/extracted/$(block).spice) \
	  --out build/wiring/channel.spice

# write it into the committed bench view
wiring: extracted
	$(MAKE) --no-print-directory macro-wiring
	cp build/wiring/channel.spice benches/channel.spice

# compare it with the committed bench view
wiring-check: extracted
	$(MAKE) --no-print-directory wiring-compare

wiring-compare: macro-wiring
	@cmp benches/channel.spice build/wiring/channel.spice || \
	  { echo "error: benches/channel.spice is not the macro's wiring; run make wiring"; exit 1; }

# The nominal point alone: the master current, gmin, code and supply are pinned, so the rows' other
# points collapse into it. Rows whose windows belong to 20 nA miss at another IBIAS, so the
# target fails only where a figure is missing.
typ: range tools venv extracted
	@rm -rf build/typ; mkdir -p build/typ
	-signoff sim $(CONFIG) ac_$(RANGE) thd_$(RANGE) --corner tt --samples 0 $(TYP_AT) -j $(JOBS) --out build/typ/filter
	-signoff sim $(CONFIG) supply --corner tt --samples 0 $(TYP_AT) --at range_v=$(if $(filter high,$(RANGE)),1.8,0) -j $(JOBS) \
	  --out build/typ/supply
	@$(PYTHON) -c 'import csv, sys; \
	  found = {row["row"]: row for path in sys.argv[1:] for row in csv.DictReader(open(path))}; \
	  need = ["f0_$(RANGE)", "thd_$(RANGE)", "thd_$(RANGE)_swing", "supply"]; \
	  missing = [name for name in need if name not in found]; \
	  [print("typ: {} = {} {} at {}".format(name, found[name]["value"], found[name]["unit"], found[name]["where"])) \
	   for name in need if name in found]; \
	  sys.exit("typ: no figure for " + ", ".join(missing) if missing else 0)' build/typ/filter/spec/values.csv build/typ/supply/spec/values.csv

noise: range tools venv extracted
	signoff sim $(CONFIG) noise_$(RANGE) --corner tt --at ibias=$(IBIAS) --at gmin=$(GMIN) --at wide=$(WIDE) -j $(JOBS)

mc: tools venv extracted
	signoff sim $(CONFIG) mc --corner tt --at ibias=$(IBIAS) --at gmin=$(GMIN) -j $(JOBS)

# draw and sign off every block and the macro, write the LEF, and print DRC, LVS and the
# wiring of the sensitive nets
layout: tools venv gds lef
	$(MAKE) --no-print-directory signoff-runs CONFIGS="$(LAYOUTS)"; status=$$?; \
	$(PYTHON) layout/render.py || status=1; \
	for config in $(LAYOUTS); do \
	  $(PYTHON) -c 'import json, sys; checks = json.load(open(sys.argv[1]))["checks"]; \
	    [print("{}: {}: {}, {}".format(sys.argv[2], name, item["status"], item["text"])) for name in ("drc", "lvs", "lef") \
	     for item in checks.get(name, {}).get("items", [])]' build/signoff/$$config/report.json $$config || status=1; \
	done; \
	$(PYTHON) layout/wiring.py build/signoff/core/netlists/core.spice || status=1; \
	$(PYTHON) layout/wiring.py build/signoff/macro/netlists/channel.spice \
	  $(foreach block,$(BLOCKS),--leaf $(block)=build/signoff/$(block)/netlists/$(block).spice) || status=1; \
	exit $$status

# sign-off runs side by side, each with its own log and time, printed when all have ended
signoff-runs:
	@mkdir -p build/logs
	@for config in $(CONFIGS); do rm -f build/logs/$$config.status; done
	@for config in $(CONFIGS); do \
	  ( start=$$(date +%s); signoff run signoff/$$config.toml > build/logs/$$config.log 2>&1; \
	    echo "$$? $$(( $$(date +%s) - start ))" > build/logs/$$config.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  echo "== signoff run signoff/$$config.toml"; cat build/logs/$$config.log; \
	  if [ -f build/logs/$$config.status ]; then read status seconds < build/logs/$$config.status; \
	  else status=1; seconds=unknown; fi; \
	  echo "== signoff/$$config.toml: exit $$status, $$seconds s"; [ "$$status" = 0 ] || failed=1; \
	done; exit $$failed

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

# G3's saturated source and sink currents at fout's swing ends, against the master current and gmin, recorded
g3-balance: tools venv extracted
	mkdir -p build/g3-balance
	for corner in $(SIGNOFF_CORNERS); do \
	  signoff sim $(CONFIG) g3_balance --corner $$corner --samples 0 --at ibias=2.4e-9,20e-9,73e-9 --at range_v=0,1.8 \
	    --at gmin=1e-12,1e-13 -j $(JOBS) --out build/g3-balance/$$corner > build/g3-balance/$$corner.log 2>&1 || exit 1; \
	  grep '^g3_balance' build/g3-balance/$$corner.log; \
	done

# the filter-node offset over the 30 mismatch samples at the bottom tuning point, recorded, not run in CI
TUNE_BOTTOM := --at ibias=2.4e-9 --at gmin=1e-13
tune-records: tools venv extracted
	mkdir -p build/tune-records
	signoff sim $(CONFIG) mc --corner tt --samples 30 $(TUNE_BOTTOM) -j $(JOBS) \
	  --out build/tune-records/offset_bottom > build/tune-records/offset_bottom.log 2>&1; \
	  status=$$?; grep '^row offset' build/tune-records/offset_bottom.log; exit $$status

# the bench view's check runs beside the sign-offs, which do not read the macro's extraction
check: tools venv test extracted lef
	@echo "Items still open (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	$(PYTHON) layout/lef.py --check
	@mkdir -p build/logs; rm -f build/logs/wiring.status
	@( $(MAKE) --no-print-directory wiring-compare > build/logs/wiring.log 2>&1; echo $$? > build/logs/wiring.status ) & \
	$(MAKE) --no-print-directory signoff-runs CONFIGS="$(CONFIGS)"; status=$$?; wait; \
	echo "== make wiring-compare"; cat build/logs/wiring.log; \
	[ "$$(cat build/logs/wiring.status 2>/dev/null)" = 0 ] || status=1; exit $$status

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

# master current and band for a target centre frequency at tt, solved by simulation
F0 ?=

tune: tools venv $(REDUCED)
	@test -n "$(F0)" || { echo "error: give the target centre frequency, for example make tune F0=1250"; exit 2; }
	$(PYTHON) -m bandpass.tune --f0 $(F0)

# f0 against the master current in both bands at the sign-off corners, and its plot
tuning-sweep: tools venv $(REDUCED)
	$(PYTHON) -m bandpass.tuning --out doc/tuning_sweep.csv --runs build/tuning
	$(PYTHON) doc/plot_tuning.py doc/tuning_sweep.csv

# the sixteen channel settings of the bank, 100 Hz to 10 kHz, from the tuning solver
bank-settings: tools venv $(REDUCED)
	$(PYTHON) -m bandpass.bank settings --out doc/bank_settings.csv --runs build/bank/tune

# the bank from its settings at tt; runs/bank.toml holds its bench outside the sign-off
bank: tools venv $(REDUCED)
	$(PYTHON) -m bandpass.bank deck --settings doc/bank_settings.csv --out build/bank/bank.sp
	signoff sim runs/bank.toml bank --corner tt --samples 0 -j 1 --out build/bank/run
	$(PYTHON) doc/plot_bank.py --run build/bank/run/spec/bank/tt --settings doc/bank_settings.csv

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
