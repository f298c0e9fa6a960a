# weightcap-bandpass

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/channel.toml
RANGE ?= low
JOBS ?= $(shell nproc)

.PHONY: all venv test typ noise mc check model layout datasheet clean tools range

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

typ: range tools venv
	signoff sim $(CONFIG) ac_$(RANGE) thd_$(RANGE) --corner tt -j $(JOBS)
	signoff sim $(CONFIG) supply --corner tt --at range_v=$(if $(filter high,$(RANGE)),1.8,0) -j $(JOBS)

noise: range tools venv
	signoff sim $(CONFIG) noise_$(RANGE) --corner tt -j $(JOBS)

mc: tools venv
	signoff sim $(CONFIG) mc --corner tt -j $(JOBS)

check: tools venv test
	@echo "Items still open (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

model layout datasheet:
	@echo "error: 'make $@' is not built yet; it stands in signoff/pending"; exit 1

clean:
	rm -rf build spec
