// ilinkctlerx model: the DPI entry points (rx_dpi.h) around one rx::Model.
// Step: UI/32. Idle (rx_model_set_idle(1)) silences both transmitters, so the pads see 0 V differential.
#include "rx_dpi.h"

#include <cstdio>
#include <memory>
#include <string>

#include "rx_model.h"

namespace {
std::unique_ptr<rx::Model> g_model;

bool ready(const char* fn) {
    if (g_model) return true;
    std::fprintf(stderr, "rx_model: %s called with no model open (rx_model_open failed or was not called)\n", fn);
    return false;
}
}  // namespace

extern "C" int rx_model_open(const char* param_path, int seed) {
    g_model.reset();
    if (!param_path) {
        std::fprintf(stderr, "rx_model: rx_model_open: no parameter file given\n");
        return 1;
    }
    rx::Params p;
    std::string err;
    if (!rx::read_params(param_path, p, err)) {
        std::fprintf(stderr, "rx_model: %s\n", err.c_str());
        return 1;
    }
    std::unique_ptr<rx::Model> m(new rx::Model());
    if (!m->open(p, seed, err)) {
        std::fprintf(stderr, "rx_model: %s\n", err.c_str());
        return 1;
    }
    g_model = std::move(m);
    return 0;
}

extern "C" void rx_model_close(void) { g_model.reset(); }

extern "C" void rx_model_set_codes(int c1rs, int c1cs, int c2rs, int c2cs, int os, int tap, int trime, int trimo,
                                   int trimx, int lvl) {
    if (!ready("rx_model_set_codes")) return;
    rx::Codes c;
    c.c1rs = c1rs; c.c1cs = c1cs; c.c2rs = c2rs; c.c2cs = c2cs; c.os = os; c.tap = tap;
    c.trime = trime; c.trimo = trimo; c.trimx = trimx; c.lvl = lvl;
    std::string bad = rx::check_codes(c);
    if (!bad.empty()) {
        std::fprintf(stderr, "rx_model: rx_model_set_codes ignored: %s\n", bad.c_str());
        return;
    }
    g_model->set_codes(c);
}

extern "C" void rx_model_set_idle(int idle) {
    if (!ready("rx_model_set_idle")) return;
    g_model->set_idle(idle != 0);
}

extern "C" void rx_model_add_offset(int which, double volts) {
    if (!ready("rx_model_add_offset")) return;
    g_model->add_offset(which, volts);
}

extern "C" void rx_model_word(unsigned int* q, unsigned int* e) {
    unsigned int qq = 0, ee = 0;
    if (ready("rx_model_word")) {
        uint32_t a, b;
        g_model->word(a, b);
        qq = a;
        ee = b;
    }
    if (q) *q = qq;
    if (e) *e = ee;
}
