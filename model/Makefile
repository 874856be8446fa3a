# ilinkctlerx model: C++17, the standard library only.
#   make            build/librx_model.a (for the Verilator bench: link it with rx_dpi.h's entry points),
#                   build/rx_stateye, build/rx_run and build/rx_selftest
#   make selftest   build and run the self-test
# No -march=native (gcc 12 miscompiles under it on some hosts).
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -fPIC
AR       ?= ar
B        := build
LIBOBJ   := $(B)/params.o $(B)/rx_model.o $(B)/stateye.o $(B)/rx_dpi.o

.PHONY: all selftest clean
all: $(B)/librx_model.a $(B)/rx_stateye $(B)/rx_run $(B)/rx_selftest

$(B):
	mkdir -p $(B)

$(B)/%.o: %.cpp params.h rx_model.h stateye.h rx_dpi.h | $(B)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(B)/librx_model.a: $(LIBOBJ)
	rm -f $@
	$(AR) rcs $@ $^

$(B)/rx_stateye: $(B)/rx_stateye_main.o $(B)/librx_model.a
	$(CXX) $(CXXFLAGS) -o $@ $^

$(B)/rx_run: $(B)/rx_run.o $(B)/librx_model.a
	$(CXX) $(CXXFLAGS) -o $@ $^

$(B)/rx_selftest: $(B)/selftest.o $(B)/librx_model.a
	$(CXX) $(CXXFLAGS) -o $@ $^

selftest: $(B)/rx_selftest
	./$(B)/rx_selftest

clean:
	rm -rf $(B)
