# zoned-front. Two commands on a fresh machine:  make all   (main job)   and   make test
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ZF := $(VENV)/bin/zf
CHIP ?= chips/sensor_hub.yaml

.PHONY: all venv doctor size spec test clean

all: doctor size spec

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q --no-deps -e .
	touch $@

venv: $(VENV)/.done

doctor: venv
	$(ZF) doctor

size: doctor
	$(ZF) size lna --chip $(CHIP)

spec: venv
	$(ZF) spec

test: doctor
	$(PY) -m pytest -q

clean:
	rm -rf build
