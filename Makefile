PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pyrstep.toml
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup lock test signoff gains plot lock-full clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib

lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

test:
	$(PYTHON) -m pytest python/tests -q

signoff:
	$(SIGNOFF) run $(CONFIG)

gains:
	$(PYTHON) -m pyrstep.gains rtl/pyrstep_gains.svh

plot:
	$(PYTHON) -m pyrstep.plots doc/lock_transient.png

lock-full:
	PYRSTEP_FULL=1 $(SIGNOFF) sim $(CONFIG) loop --corner tt

clean:
	rm -rf build
