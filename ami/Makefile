# ilinkctlerx IBIS-AMI receiver: the model's source (../model) built by g++ into one shared library.
#   make    build/ilinkctlerx_rx.so (with ilinkctlerx_rx.ami, ilinkctlerx_rx.ibs and the corners' parameter files
#           ilinkctlerx_CORNER.params beside it in build/: the package a board team takes)
# No -march=native. libstdc++ is the system's (linked dynamically: a static copy inside a library that a host
# loads beside its own libstdc++ broke std::ostream there).
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -fPIC -fvisibility=hidden
B        := build
SRC      := ilinkctlerx_rx.cpp ../model/params.cpp ../model/rx_model.cpp ../model/stateye.cpp
HDR      := ../model/params.h ../model/rx_model.h ../model/stateye.h
PARAMS   := $(wildcard ilinkctlerx_*.params)

.PHONY: all clean
all: $(B)/ilinkctlerx_rx.so $(B)/ilinkctlerx_rx.ami $(B)/ilinkctlerx_rx.ibs $(addprefix $(B)/,$(PARAMS))

$(B):
	mkdir -p $(B)

$(B)/ilinkctlerx_rx.so: $(SRC) $(HDR) | $(B)
	$(CXX) $(CXXFLAGS) -shared -o $@ $(SRC) -ldl

$(B)/%.ami: %.ami | $(B)
	cp $< $@

$(B)/%.ibs: %.ibs | $(B)
	cp $< $@

$(B)/%.params: %.params | $(B)
	cp $< $@

clean:
	rm -rf $(B)
