# Two commands do all the set-up on a fresh machine:
#   make        install what is missing, then every cell through layout, sign-off and views
#   make test   install what is missing, then every test
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed-$(shell cksum < pyproject.toml | cut -d' ' -f1)
JOBS ?= 2
# tool on PATH -> Debian package that provides it
DEBIAN := magic:magic netgen:netgen-lvs klayout:klayout ngspice:ngspice iverilog:iverilog yosys:yosys
export OMP_NUM_THREADS := 1

.PHONY: all test bench setup tools views clean

all: setup
	$(VENV)/bin/ugfab all -j $(JOBS)

test: setup
	$(PY) -m pytest -n $(JOBS) --dist loadfile -rs -p no:cacheprovider tests

# a benchmark, not a test: speeds measured in one run, printed as a ratio
bench: setup
	$(PY) -m bench.char_speed

views: setup
	$(VENV)/bin/ugfab views -j $(JOBS)

setup: tools $(STAMP)

$(STAMP): pyproject.toml
	@test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	@rm -f $(VENV)/.installed-* && touch $@

tools:
	@missing=""; for pair in $(DEBIAN); do t=$${pair%%:*}; p=$${pair##*:}; \
	  command -v $$t >/dev/null || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then echo "installing:$$missing"; \
	  apt-get update -qq && apt-get install -y -qq $$missing; fi
	@for t in sta openroad; do command -v $$t >/dev/null || { echo "$$t not on PATH: it is not a Debian package; install OpenROAD/OpenSTA"; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || echo "warning: no sky130A under PDK_ROOT: kit steps will say nokit"

clean:
	rm -rf build
