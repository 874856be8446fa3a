# ilinkctlerx: build, run and test.
#   make lane    the main job: the transistor lane at tt through signoff, then the eye plot
#   make test    the test command: signoff run (whole), the pending list, the project's tests
#   make venv    the Python environment the scripts use (.venv, from requirements.txt)
#   make release signoff run --release on each configuration, then the pending list: what stands between the slice and a release
#   make all     venv, the C++ model (model/build), the AMI library (ami/build), the logic's bench (tb/obj),
#                the drawn ctle1 (make layout: build/layout/ctle1.gds)
# Longer sweeps are their own targets; their results are recorded in docs/.
PY      ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/ilinkctlerx.toml
J       ?= $(shell nproc)

.PHONY: all venv model ami tb layout lane test signoff release pytest channel blocks datasheet clean flow

# Build everything from source: the Python environment, the C++ model and its tools, the AMI library,
# the logic's Verilator training bench (the benches build their own copies again in their run folders).
all: venv model ami tb layout

model:
	$(MAKE) -C model

ami:
	$(MAKE) -C ami

tb: model
	$(MAKE) -C tb

venv: .venv/.installed
.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# The drawn first CTLE stage: layout/ctle1.py places the kit's PCells and writes build/layout/ctle1.gds,
# which signoff/ctle1.toml judges (KLayout's Python: $(PYTHON_EXE), else python3 with the klayout module).
layout:
	@[ -n "$(PYTHON_EXE)" ] || echo "layout: PYTHON_EXE is unset; trying python3, which needs the klayout module"
	$(or $(PYTHON_EXE),python3) layout/ctle1.py

# The main job: the whole transistor lane at the typical corner, then its eye plot.
lane: venv
	$(SIGNOFF) sim $(CONFIG) lane --corner tt
	$(PY) scripts/plot_eyes.py build/signoff/ilinkctlerx.sim.lane/spec/lane/tt build/eyes_tt.png

# The test command that CI calls.
test: venv layout
	bash scripts/test.sh

signoff: venv layout
	$(SIGNOFF) run -j $(J) $(CONFIG)

# What stands between the slice and a release: `signoff run --release` on each configuration (the release
# bars: nothing may be open), then the pending list. A whole sign-off run each (about an hour for the lane's
# configuration); it fails while anything stays open, and prints what does.
release: venv layout
	@status=0; for cfg in signoff/*.toml; do \
	  case "$$cfg" in *.limits.toml) continue ;; esac; \
	  echo "== signoff run --release $$cfg"; \
	  $(SIGNOFF) run --release -j $(J) $$cfg || status=1; \
	done; \
	echo "== signoff/pending (what stays open)"; cat signoff/pending; exit $$status

pytest: venv
	$(PY) -m pytest -q

channel: venv
	$(SIGNOFF) sim $(CONFIG) channel --corner tt
	$(PY) scripts/plot_channel.py

# The block benches that print a supply current (benches/blocks.toml, not a sign-off), at every corner, each
# bench in its own folder; scripts/budget.py makes the datasheet's current budget from them. The DFE-loop
# and start-up benches print no current and are left out.
BLOCK_BENCHES := blk_slicer blk_lvl_dac blk_cml_demux2 blk_trim_dac blk_clkbuf blk_os_dac blk_cml2cmos \
                 blk_cml_latch blk_cmos_demux4 blk_cmos_div4 blk_tap_dac blk_dfe_sum blk_ctle1 blk_ctle2 \
                 blk_ugbuf blk_bias blk_rx_term
BLOCK_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
BLOCKS        ?= build/blocks
blocks: venv
	$(SIGNOFF) sim benches/blocks.toml $(BLOCK_BENCHES) --corner $(BLOCK_CORNERS) -j $(J) --out $(BLOCKS)

# The datasheet's tables: the sign-off run's figures (SPEC, the spec folder of a `signoff run`, with the
# command and commit that made it), the block benches' (BLOCKS_SPEC: make blocks, with its command and
# commit), whose supply currents also make the current budget (scripts/budget.py, set beside the lane's
# whole-slice figures LANE_REF, CORNER=VCC_MA/VDDL_MA, from the run LANE_REF_RUN).
SPEC          ?= build/signoff/ilinkctlerx/spec
SPEC_RUN      ?= make test (signoff run -j $(J) $(CONFIG))
SPEC_COMMIT   ?= $(shell git rev-parse --short HEAD)
BLOCKS_SPEC   ?= $(BLOCKS)/spec
BLOCKS_RUN    ?= make blocks (signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner $(BLOCK_CORNERS) -j $(J))
BLOCKS_COMMIT ?= $(shell git rev-parse --short HEAD)
LANE_REF      ?= tt=68.26/3.66,ss_hot=63.20/2.64,ss_cold=66.43/2.50,ff_cold=73.26/4.94
LANE_REF_RUN  ?= the lane bench's ivcc_ma and ivddl_ma in the clean-clone .ci/run at 432aaac (the README's table)
# BUDGET=1 puts the generated current budget in the head's marker line and adds the block benches' part (both
# need a finished `make blocks`; BUDGET_CORNERS=tt,ss_cold,... limits the budget to the corners where the run has every
# figure); without it, the sign-off runs' parts only. CTLE1_SPEC is
# the spec folder of signoff/ctle1.toml's run.
CTLE1_SPEC    ?= build/signoff/ctle1/spec
CTLE1_RUN     ?= make test (signoff run -j $(J) signoff/ctle1.toml)
datasheet: venv
	$(PY) scripts/datasheet.py docs/datasheet.md \
	  $(if $(BUDGET),$(if $(BUDGET_CORNERS),--budget-corners $(BUDGET_CORNERS)) --budget $(BLOCKS_SPEC) "$(BLOCKS_RUN)" $(BLOCKS_COMMIT) "$(LANE_REF)" "$(LANE_REF_RUN)") \
	  "Sign-off run" $(SPEC) "$(SPEC_RUN)" $(SPEC_COMMIT) \
	  "Drawn ctle1 (signoff/ctle1.toml)" $(CTLE1_SPEC) "$(CTLE1_RUN)" $(SPEC_COMMIT) \
	  $(if $(BUDGET),"Block benches" $(BLOCKS_SPEC) "$(BLOCKS_RUN)" $(BLOCKS_COMMIT))

# The logic (rtl/rx_digital) through the stock OpenROAD flow to the routed design and the flow's final
# report, in build/flow (flow/Makefile, flow/config.mk; FLOW_CORES threads, at most 4 by default). The
# flow bench (bash benches/flow.sh) runs it in its own folder and times each corner.
FLOW_CORES ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
flow:
	$(MAKE) -f flow/Makefile NUM_CORES=$(FLOW_CORES)

clean:
	rm -rf build model/build ami/build tb/obj
