// rx_train PARAMS SEED [TRACE]: rx_digital trained on the model from idle exit (reset released with the
// link out of idle, every DAC at its reset code: mid-scale, the tap at 0, the CTLE stages at 36), until
// done or fail (or 12500 word clocks, 40 us). Prints train_us (idle exit to done, from the word count),
// status = done|fail, the phase it failed in, code_<bus> = N for every code bus, and the time each phase
// began; writes TRACE (default rx_train_trace.txt): time_us and every code, one line a word.
#include <cstdio>
#include <cstdlib>
#include <string>

#include "bench.h"

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fprintf(stderr, "usage: rx_train PARAMS SEED [TRACE]\n");
        return 2;
    }
    const char* params = argv[1];
    char* end = nullptr;
    long seed = std::strtol(argv[2], &end, 10);
    if (!end || *end) {
        std::fprintf(stderr, "rx_train: SEED must be an integer, got '%s'\n", argv[2]);
        return 2;
    }
    std::string trace_path = argc > 3 ? argv[3] : "rx_train_trace.txt";
    if (rx_model_open(params, static_cast<int>(seed)) != 0) {
        std::fprintf(stderr, "rx_train: the model did not open %s\n", params);
        return 1;
    }
    FILE* tr = std::fopen(trace_path.c_str(), "w");
    if (!tr) {
        std::fprintf(stderr, "rx_train: cannot write %s\n", trace_path.c_str());
        return 1;
    }
    std::fprintf(tr, "# rx_train %s %ld: one line a word clock (3.2 ns)\n", params, seed);
    std::fprintf(tr, "# time_us phase c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl\n");
    tb::Bench b;
    b.reset(false);
    const long limit = 12500;
    int last_phase = -1;
    long t_done = -1;
    while (b.word < limit) {
        b.step();
        tb::Codes c = b.codes();
        int ph = b.top->phase;
        std::fprintf(tr, "%.4f %d %d %d %d %d %d %d %d %d %d %d\n", b.word * tb::WORD_S * 1e6, ph, c.c1rs, c.c1cs,
                     c.c2rs, c.c2cs, c.os, c.tap, c.trime, c.trimo, c.trimx, c.lvl);
        if (ph != last_phase) {
            std::printf("phase %s from %.3f us\n", tb::phase_name(ph), b.word * tb::WORD_S * 1e6);
            last_phase = ph;
        }
        if (b.top->done || b.top->fail) {
            t_done = b.word;
            break;
        }
    }
    std::fclose(tr);
    bool ok = t_done >= 0 && b.top->done;
    int st = b.reg_read(0x08);
    if (t_done < 0) t_done = b.word;
    std::printf("train_us = %.3f\n", t_done * tb::WORD_S * 1e6);
    std::printf("train_words = %ld\n", t_done);
    std::printf("train_limit_us = %.3f\n", limit * tb::WORD_S * 1e6);
    std::printf("status = %s\n", ok ? "done" : "fail");
    if (!ok) std::printf("fail_phase = %s\n", tb::phase_name((st >> 5) & 7));
    tb::Codes c = b.codes();
    std::printf("code_c1rs = %d\ncode_c1cs = %d\ncode_c2rs = %d\ncode_c2cs = %d\ncode_os = %d\ncode_tap = %d\n"
                "code_trime = %d\ncode_trimo = %d\ncode_trimx = %d\ncode_lvl = %d\n",
                c.c1rs, c.c1cs, c.c2rs, c.c2cs, c.os, c.tap, c.trime, c.trimo, c.trimx, c.lvl);
    std::printf("trace file: %s\n", trace_path.c_str());
    rx_model_close();
    return 0;
}
