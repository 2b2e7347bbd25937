# the packages go into a virtual environment under build/, which a Python marked externally managed
# allows, and every recipe and bench finds its python3 first
BASE_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/pyrstep.toml
export PYTHONPATH := $(CURDIR)/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: setup lock lock-corners frequency-step params test signoff plot dco-sweep buffer-seeds interpolator-full \
	interpolator-seeds interpolator-plot clean

setup:
	test -x $(VENV)/bin/python3 || $(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner $(or $(CORNER),tt)

test:
	$(PYTHON) -m pytest python/tests -q

signoff:
	$(SIGNOFF) run $(CONFIG)

plot:
	$(PYTHON) -m pyrstep.plots doc/lock_transient.png $(or $(RUNS),build/signoff/pyrstep/spec/loop)

lock-corners:
	$(SIGNOFF) sim $(CONFIG) loop

# the closed-loop run on a frequency step at tt, against the model
frequency-step:
	$(SIGNOFF) sim benches/frequency_step.toml frequency_step --corner tt

# the oscillator bench over all 64 bands at every corner, -40 and 125 C: tuning curves and their table
dco-sweep:
	$(SIGNOFF) sim benches/dco_sweep.toml dco_sweep --at temp=-40,125 --out build/dco_sweep
	$(PYTHON) -m pyrstep.sweeps plot doc/dco_tuning.png build/dco_sweep/spec/dco_sweep
	$(PYTHON) -m pyrstep.sweeps dco-table doc/dco_sweep_runs.rst build/dco_sweep/spec/dco_sweep

# the buffer bench over 20 mismatch seeds at tt, and its table
buffer-seeds:
	$(SIGNOFF) sim benches/buffer_seeds.toml buffer_seeds --corner tt --out build/buffer_seeds
	$(PYTHON) -m pyrstep.sweeps seeds-table doc/buffer_seeds_runs.rst build/buffer_seeds/spec/buffer_seeds

# the interpolator bench as its rows ask it: nominal and seeds 1 and 2 at 2.0 and 4.0 GHz, every corner, -40 and 125 C
interpolator-full:
	$(SIGNOFF) sim benches/interpolator_full.toml interpolator --at temp=-40,125 --out build/interpolator_full
	$(PYTHON) -m pyrstep.inlplot plot doc/interpolator_inl.png build/interpolator_full/spec/interpolator

# the interpolator bench over 20 mismatch seeds at tt and 4.0 GHz, and its table
interpolator-seeds:
	$(SIGNOFF) sim benches/interpolator_seeds.toml interpolator_seeds --corner tt --out build/interpolator_seeds
	$(PYTHON) -m pyrstep.inlplot seeds-table doc/interpolator_seeds_runs.rst build/interpolator_seeds/spec/interpolator_seeds

# INL by code at every corner and temperature from the interpolator bench's run folders
interpolator-plot:
	$(PYTHON) -m pyrstep.inlplot plot doc/interpolator_inl.png $(or $(RUNS),build/signoff/pyrstep/spec/interpolator)

# the logic bench's parameter sets, from the model bench at each corner
params:
	$(MAKE) -C tests/cases -f Makefile.params PYTHON=$(PYTHON) SIGNOFF=$(SIGNOFF)

clean:
	rm -rf build
