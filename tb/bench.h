// The Verilator harness shared by rx_train and rx_logic: tb_top (rx_digital around the model through
// DPI), one call of step() a word clock, the register port, and the figures of the parameter file that
// the checks need (DAC tables, the summer's gain).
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
#include "verilated.h"

namespace tb {

constexpr double WORD_S = 3.2e-9;   // one word clock: 32 UI of 100 ps

// Phase codes of rx_train_seq.
enum Phase { P_WAIT = 0, P_OFFSET = 1, P_EPOS = 2, P_CTLE = 3, P_LMS = 4, P_DONE = 5, P_FAIL = 6, P_IHOLD = 7 };
inline const char* phase_name(int p) {
    static const char* n[] = {"wait", "offset", "epos", "ctle", "lms", "done", "fail", "idle_hold"};
    return (p >= 0 && p < 8) ? n[p] : "?";
}

// The lists and numbers of a parameter file that the checks use (the file's format: the contract
// between the characterisation script and the model, section 1).
struct Tables {
    std::vector<double> os_v, tap_v, trim_v, lvl_v;
    double sum_k = 0;
    bool read(const std::string& path, std::string& err) {
        std::ifstream f(path);
        if (!f) { err = "cannot open " + path; return false; }
        std::string line;
        std::map<std::string, std::vector<double>> kv;
        while (std::getline(f, line)) {
            auto h = line.find('#');
            if (h != std::string::npos) line = line.substr(0, h);
            auto eq = line.find('=');
            if (eq == std::string::npos) continue;
            std::string k = line.substr(0, eq);
            k.erase(0, k.find_first_not_of(" \t"));
            k.erase(k.find_last_not_of(" \t\r") + 1);
            std::istringstream vs(line.substr(eq + 1));
            std::vector<double> v;
            std::string tok;
            while (vs >> tok) {
                char* end = nullptr;
                double x = std::strtod(tok.c_str(), &end);
                if (end && *end == 0) v.push_back(x);
            }
            kv[k] = v;
        }
        auto get = [&](const char* k, size_t n, std::vector<double>& out) {
            auto it = kv.find(k);
            if (it == kv.end() || it->second.size() != n) {
                err = std::string("parameter file ") + path + ": " + k + " missing or not " + std::to_string(n) + " numbers";
                return false;
            }
            out = it->second;
            return true;
        };
        std::vector<double> sk;
        if (!get("os_v", 128, os_v) || !get("tap_v", 64, tap_v) || !get("trim_v", 64, trim_v) ||
            !get("lvl_v", 64, lvl_v) || !get("sum_k", 1, sk))
            return false;
        sum_k = sk[0];
        return true;
    }
    double trim_lsb() const { return std::fabs(trim_v[63] - trim_v[0]) / 63.0; }
    double os_lsb() const { return std::fabs(os_v[127] - os_v[0]) / 127.0; }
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
