# zoned-front. Two commands on a fresh machine:  make all   (main job)   and   make test
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
ZF := $(VENV)/bin/zf
CHIP ?= chips/sensor_hub.yaml

.PHONY: all steps venv doctor size spec lna vref gds tile test ci-profile unmet clean

# Main job on the default profile: hand sizing and the table, then every block's short
# bench and check, the LNA's layout sign-off, and the tile's power-up + chain bench.
# Every step holds its block against spec/spec.yaml. A failing step (a check that failed, a one-line
# error, a crash, a missing tool) does not stop the others (make -k): the job runs every step and prints
# `zf unmet` last (every row not met or not measured, every item not built). It takes `zf unmet`'s exit 1
# (the build differs from the record: no tests ran here, so every item reads lost; or the record is
# refused, which `make test` fails on) but not a `zf unmet` that did not finish (any other failing
# status, no zf, no unmet.json written). It ends with a line naming
# what failed, and GNU make then exits 2, the status it gives for any recipe that fails (never 1); 0 when
# every step passed and `zf unmet` finished.
all:
	@status=0; $(MAKE) --no-print-directory -k steps || status=$$?; \
	list=$${ZF_BUILD:-build}/results/unmet.json; rm -f $$list; unmet=0; \
	if [ -x $(ZF) ]; then $(ZF) unmet || unmet=$$?; else unmet=none; fi; \
	if [ $$unmet != none ] && [ $$unmet -le 1 ] && [ ! -f $$list ]; then unmet="$$unmet, no $$list written"; fi; \
	if [ $$status -ne 0 ]; then echo "make all: a step failed (make names each above: *** [Makefile:LINE: step])"; fi; \
	case $$unmet in \
	  0|1) ;; \
	  none) echo "make all: zf unmet not printed: no $(ZF) (the set-up failed, see above)"; status=1 ;; \
	  *) echo "make all: zf unmet did not finish (exit $$unmet; see above)"; status=1 ;; \
	esac; \
	exit $$status

steps: doctor size spec lna vref tile gds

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

lna: doctor
	$(ZF) bench lna --short --chip $(CHIP)
	$(ZF) check lna

vref: doctor
	$(ZF) bench vref --mc 30 --seed 7
	$(ZF) check vref
	$(ZF) bench bias
	$(ZF) check bias

gds: doctor
	$(ZF) gds lna --chip $(CHIP)
	$(ZF) signoff lna --chip $(CHIP)

tile: doctor
	$(ZF) bench buffer --short --chip $(CHIP)
	$(ZF) bench tile --short --chip $(CHIP)

# One line per test, named as it starts: a run that stalls shows where. Then `zf unmet` on the run's
# results (build/test-run), held to the record spec/met.yaml: a row met there and missed here fails the
# target, as does a failing test (GNU make then exits 2).
test: doctor
	@status=0; $(PY) -m pytest -v || status=1; \
	echo; echo "================================ zf unmet ================================"; \
	ZF_BUILD=build/test-run $(ZF) unmet || status=1; \
	exit $$status

# The suite with every test's CPU time (ngspice, KLayout and Magic included) and ngspice decks:
# build/ci_profile.json and the whole table (build/ci_profile.md). A benchmark: nothing asserts on it.
ci-profile: doctor
	$(PY) -m pytest -q; status=$$?; cat build/ci_profile.md; exit $$status

unmet: venv
	$(ZF) unmet

clean:
	rm -rf build
