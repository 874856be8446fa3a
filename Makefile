# ilinkctlerx: build, run and test.
#   make lane    the main job: the transistor lane at tt through signoff, then the eye plot
#   make test    the test command: signoff run (whole), the pending list, the project's tests
#   make venv    the Python environment the scripts use (.venv, from requirements.txt)
# Longer sweeps are their own targets; their results are recorded in docs/.
PY      ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/ilinkctlerx.toml
J       ?= $(shell nproc)

.PHONY: all venv lane test signoff pytest channel blocks clean

all: venv

venv: .venv/bin/python
.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# The main job: the whole transistor lane at the typical corner, then its eye plot.
lane: venv
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	$(PY) scripts/plot_eyes.py build/signoff/ilinkctlerx.sim.lane/spec/lane/tt docs/plots/eyes_tt.png

# The test command that CI calls.
test: venv
	bash scripts/test.sh

signoff: venv
	$(SIGNOFF) run -j $(J) $(CONFIG)

pytest: venv
	$(PY) -m pytest -q

channel: venv
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PY) scripts/plot_channel.py

clean:
	rm -rf build
