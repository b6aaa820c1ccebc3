PYTHON ?= python3
CONFIG := signoff/lewsaw.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all setup function test pending pytest signoff tables plots crossings states mismatch layout images clean

all: function

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# typical function bench, frequency and duty cycle at out
function: setup
	signoff sim $(CONFIG) function --corner tt | tee build/function.txt
	@grep -o 'f_mhz=[0-9.]*\|duty_pct=[0-9.]*' build/function.txt

test: pending pytest signoff

pending:
	@echo "signoff/pending, open items:"
	@cat signoff/pending
	@echo

pytest: setup
	$(PYTHON) -m pytest -q tests

# every configuration in turn
# times must run in this shell, not a pipeline, to see the runs' cpu time
signoff: setup layout
	@echo "cores: $$(nproc)"
	@status=0; start=$$(date +%s); \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	times > build/times.txt; tail -n 1 build/times.txt | awk '{ split($$1, u, "m"); split($$2, s, "m"); \
	  printf "signoff run cpu time: %.1f core-minutes\n", u[1] + u[2] / 60 + s[1] + s[2] / 60 }'; \
	exit $$status

tables:
	$(PYTHON) tools/tables.py

# datasheet curves from the waveforms of the last signoff run
plots: setup
	$(PYTHON) tools/plots.py

# long sweeps outside CI, recorded in doc/sweeps
crossings states mismatch: setup
	$(PYTHON) tools/sweep.py $@ -j $(JOBS)

# stage and ring GDS into build/gds
layout: setup
	$(PYTHON) layout/lewsaw.py

# stage and ring pictures in doc/img, redrawn after every layout change
images: layout
	$(PYTHON) layout/render.py

clean:
	rm -rf build spec
