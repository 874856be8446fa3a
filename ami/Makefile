# ilinkctlerx IBIS-AMI receiver: the model's source (../model) built by g++ into one shared library.
#   make    build/ilinkctlerx_rx.so (with ilinkctlerx_rx.ami and ilinkctlerx_rx.ibs beside it in build/)
# No -march=native. libstdc++ is the system's (linked dynamically: a static copy inside a library that a host
# loads beside its own libstdc++ broke std::ostream there).
CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -fPIC -fvisibility=hidden
B        := build
SRC      := ilinkctlerx_rx.cpp ../model/params.cpp ../model/rx_model.cpp ../model/stateye.cpp
HDR      := ../model/params.h ../model/rx_model.h ../model/stateye.h

.PHONY: all clean
all: $(B)/ilinkctlerx_rx.so $(B)/ilinkctlerx_rx.ami $(B)/ilinkctlerx_rx.ibs

$(B):
	mkdir -p $(B)

$(B)/ilinkctlerx_rx.so: $(SRC) $(HDR) | $(B)
	$(CXX) $(CXXFLAGS) -shared -o $@ $(SRC)

$(B)/%.ami: %.ami | $(B)
	cp $< $@

$(B)/%.ibs: %.ibs | $(B)
	cp $< $@

clean:
	rm -rf $(B)
