// The Verilator harness shared by rx_train and rx_logic: tb_top (rx_digital around the model through
// DPI), one call of step() a word clock, the register port, and the figures of the parameter file that
// the checks need (DAC tables, offsets, the summer's gain, the channel's h1).
#pragma once

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vtb_top.h"
#include "rx_dpi.h"
#include "rx_model.h"
#include "verilated.h"

namespace tb {

constexpr double WORD_S = 3.2e-9;   // one word clock: 32 UI of 100 ps

// Phase codes of rx_train_seq.
enum Phase { P_WAIT = 0, P_OFFSET = 1, P_EPOS = 2, P_CTLE = 3, P_LMS = 4, P_DONE = 5, P_FAIL = 6, P_IHOLD = 7 };
inline const char* phase_name(int p) {
    static const char* n[] = {"wait", "offset", "epos", "ctle", "lms", "done", "fail", "idle_hold"};
    return (p >= 0 && p < 8) ? n[p] : "?";
}

// The figures of a parameter file that the checks use, read by the model's own reader (model/params.cpp),
// so that the bench reads every key as the model does: the DAC tables, each slicer's own trim transfer
// (trimo_v and trimx_v, trim_v standing for them when absent), the offsets the file keeps at the summer
// input (off_buf_v, off_even_v, off_odd_v, off_err_v: each slicer's threshold at mid code), the summer's
// gain and the channel's pulse response.
struct Tables {
    rx::Params p;
    bool read(const std::string& path, std::string& err) { return rx::read_params(path, p, err); }
    // which: 1 even, 2 odd, 3 error slicer
    const std::vector<double>& trim_of(int which) const {
        return which == 2 ? p.trimo_v : (which == 3 ? p.trimx_v : p.trim_v);
    }
    // which: 0 buffer, 1 even, 2 odd, 3 error slicer; V at the summer input
    double off_of(int which) const {
        const double o[4] = {p.off_buf_v, p.off_even_v, p.off_odd_v, p.off_err_v};
        return o[which];
    }
    static double lsb(const std::vector<double>& v) { return std::fabs(v.back() - v.front()) / (v.size() - 1); }
    // h1 at the summer output (V) at CTLE codes c1, c2 (rs + 8 cs): the chain's pulse response one UI after
    // its main cursor, at the instant the model samples (the pulse's peak), the step the model runs (UI/32).
    double channel_h1(int c1, int c2) const {
        rx::Codes c;
        c.c1rs = c1 % 8;
        c.c1cs = c1 / 8;
        c.c2rs = c2 % 8;
        c.c2cs = c2 / 8;
        const double dt = p.ui_s / 32;
        double tc = rx::cursor_time(p, c, dt);
        size_t n = static_cast<size_t>((tc + 3 * p.ui_s) / dt) + 2;
        std::vector<double> y = rx::chain_pulse(p, c, dt, false, 0.0, n);
        double x = (tc + p.ui_s) / dt;
        size_t i = static_cast<size_t>(std::floor(x));
        double f = x - i;
        return y[i] * (1 - f) + y[i + 1] * f;
    }
};

struct Codes {
    int c1rs, c1cs, c2rs, c2cs, os, tap, trime, trimo, trimx, lvl;
};

class Bench {
public:
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vtb_top> top;
    long word = 0;          // word clocks since reset release
    bool idle = false;
    std::function<void()> watch;   // called after every word clock (checks that follow the run)

    Bench() : ctx(new VerilatedContext), top(new Vtb_top(ctx.get())) {}
    ~Bench() { top->final(); }

    void tick() {
        top->clk = 0;
        top->eval();
        ctx->timeInc(1600);
        top->clk = 1;
        top->eval();
        ctx->timeInc(1600);
    }
    // Reset with the given idle level; word counts from the release.
    void reset(bool idle_level) {
        idle = idle_level;
        top->idle_in = idle_level;
        top->reg_wr = 0;
        top->reg_addr = 0;
        top->reg_wdata = 0;
        top->q_flip = 0;
        top->q_zero = 0;
        top->e_zero = 0;
        top->slip = 0;
        top->rst_n = 0;
        for (int i = 0; i < 4; ++i) tick();
        top->rst_n = 1;
        word = 0;
    }
    void step() {
        tick();
        ++word;
        if (watch) watch();
    }
    void set_idle(bool v) {
        idle = v;
        top->idle_in = v;
    }
    void reg_write(int addr, int value) {
        top->reg_addr = addr;
        top->reg_wdata = value;
        top->reg_wr = 1;
        step();
        top->reg_wr = 0;
    }
    int reg_read(int addr) {
        top->reg_addr = addr;
        step();
        return top->reg_rdata;
    }
    Codes codes() const {
        return {top->c1rs, top->c1cs, top->c2rs, top->c2cs, top->os, top->tap,
                top->trime, top->trimo, top->trimx, top->lvl};
    }
};

// PRBS7 of the lane bench: b[n] = b[n-7] xor b[n-6], seed 0x7f (b[-1..-7] = 1); one period from b[0].
inline std::vector<int> prbs7_period() {
    std::vector<int> b(127);
    unsigned r = 0x7f;   // bit j = b[-1-j]
    for (int n = 0; n < 127; ++n) {
        int x = ((r >> 6) ^ (r >> 5)) & 1;
        b[n] = x;
        r = ((r << 1) | x) & 0x7f;
    }
    return b;
}

}  // namespace tb
