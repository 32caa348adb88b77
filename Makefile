# dablna: build, tests and the benches that stand outside signoff

PYTHON ?= build/venv/bin/python
CORNER ?= tt

.PHONY: all setup test signoff clean

all: setup rtl gates layout pex

setup: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

include $(wildcard mk/*.mk)

test: setup $(TEST_TARGETS)
	$(PYTHON) -m pytest -q tests

# the drawn core first, then the whole IP with that core extracted
signoff: all
	signoff run signoff/core.toml
	signoff run signoff/dablna.toml

clean:
	rm -rf build
