PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pyrstep.toml
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup lock lock-corners frequency-step params test signoff plot clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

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

# the logic bench's parameter sets, from the model bench at each corner
params:
	$(MAKE) -C tests/cases -f Makefile.params PYTHON=$(PYTHON) SIGNOFF=$(SIGNOFF)

clean:
	rm -rf build
