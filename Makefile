PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pyrstep.toml
export PYTHONPATH := $(CURDIR)/python

.PHONY: setup lock lock-corners test signoff gains plot clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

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

lock-corners:
	PYRSTEP_LOCK_CORNERS=ss,ff $(SIGNOFF) sim $(CONFIG) loop --corner ss
	PYRSTEP_LOCK_CORNERS=ss,ff $(SIGNOFF) sim $(CONFIG) loop --corner ff

clean:
	rm -rf build
