# The logic's Verilator benches: rx_digital (rtl/) closed around the C++ model (model/) through DPI.
#   make            $(OBJ)/rx_train, the training executable the model bench runs (rx_train PARAMS SEED
#                   [TRACE]; the trace defaults to rx_train_trace.txt in the working folder)
#   make logic      $(OBJ)/rx_logic, the logic bench's case runner (rx_logic CASE...)
#   make reset      $(OBJ)/tb_reset.vvp, the reset test in Icarus (run: vvp -n $(OBJ)/tb_reset.vvp)
#   make units      $(OBJ)/tb_units.vvp, the unit checks in Icarus (run: vvp -n $(OBJ)/tb_units.vvp)
# OBJ (default obj) and the model's build folder MODEL_B (default the model's own, build) can be moved
# out of the tree, as benches/logic.sh does. No -march=native.
VERILATOR ?= verilator
IVERILOG  ?= iverilog
OBJ       ?= obj
MODEL     ?= ../model
MODEL_B   ?= build
MODEL_LIB := $(abspath $(if $(filter /%,$(MODEL_B)),$(MODEL_B),$(MODEL)/$(MODEL_B)))/librx_model.a
RTL       := $(sort $(wildcard ../rtl/*.sv))
CFLAGS    := -std=c++17 -O2 -I$(abspath $(MODEL)) -I$(abspath .)
VFLAGS    := --cc --exe --build -j 1 -O2 --top-module tb_top -Wall -Wno-fatal --x-assign fast --x-initial fast

.PHONY: all logic reset units model clean
all: $(OBJ)/rx_train
logic: $(OBJ)/rx_logic

model:
	$(MAKE) -C $(MODEL) B=$(patsubst %/librx_model.a,%,$(MODEL_LIB)) $(MODEL_LIB)

$(MODEL_LIB): model

$(OBJ)/rx_train: tb_top.sv $(RTL) rx_train.cpp bench.h $(MODEL_LIB)
	mkdir -p $(OBJ)
	$(VERILATOR) $(VFLAGS) -Mdir $(OBJ)/train -CFLAGS "$(CFLAGS)" -LDFLAGS "$(MODEL_LIB)" \
		tb_top.sv $(RTL) rx_train.cpp -o rx_train
	cp $(OBJ)/train/rx_train $@

$(OBJ)/rx_logic: tb_top.sv $(RTL) rx_logic.cpp bench.h $(MODEL_LIB)
	mkdir -p $(OBJ)
	$(VERILATOR) $(VFLAGS) -Mdir $(OBJ)/logic -CFLAGS "$(CFLAGS)" -LDFLAGS "$(MODEL_LIB)" \
		tb_top.sv $(RTL) rx_logic.cpp -o rx_logic
	cp $(OBJ)/logic/rx_logic $@

reset: $(OBJ)/tb_reset.vvp
$(OBJ)/tb_reset.vvp: tb_reset.sv $(RTL)
	mkdir -p $(OBJ)
	$(IVERILOG) -g2012 -o $@ tb_reset.sv $(RTL)

units: $(OBJ)/tb_units.vvp
$(OBJ)/tb_units.vvp: tb_units.sv $(RTL)
	mkdir -p $(OBJ)
	$(IVERILOG) -g2012 -o $@ tb_units.sv $(RTL)

clean:
	rm -rf $(OBJ)
