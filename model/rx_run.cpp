// ilinkctlerx model: a command-line run of the model through its DPI-level class, for tests and traces.
//   rx_run PARAMS SEED NWORDS [--codes c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl] [--idle]
//          [--offset WHICH VOLTS] [--trace FILE]
// Codes: c1rs .. c2cs 0..7, os and the three trims (trime, trimo, trimx) 0..127, tap and lvl 0..63; without
// --codes every DAC at mid-scale (os and the trims 64, tap and lvl 32).
// Prints `bit_offset = N`, `sample_time_s = T`, then one line a word: `word = I q = 0x........ e = 0x.`.
// The trace holds one line a decision: slot path(0 even, 1 odd, 2 error) t_s y_main_v y_sum_v y_d_v d.
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "rx_model.h"

static int usage(const char* msg) {
    std::fprintf(stderr, "rx_run: %s\nusage: rx_run PARAMS SEED NWORDS [--codes c1rs c1cs c2rs c2cs os tap trime trimo "
                         "trimx lvl] [--idle] [--offset WHICH VOLTS] [--trace FILE]\n", msg);
    return 2;
}

static bool to_int(const char* s, long& v) {
    char* end;
    v = std::strtol(s, &end, 10);
    return *s && !*end;
}

int main(int argc, char** argv) {
    if (argc < 4) return usage("missing arguments");
    long seed, nwords;
    if (!to_int(argv[2], seed) || !to_int(argv[3], nwords) || nwords < 0) return usage("SEED and NWORDS must be integers");
    rx::Codes codes;
    bool idle = false, have_codes = false;
    std::vector<std::pair<int, double>> offsets;
    const char* trace_path = nullptr;
    for (int i = 4; i < argc; ++i) {
        std::string a = argv[i];
        if (a == "--codes") {
            if (i + 10 >= argc) return usage("--codes needs 10 integers");
            long v[10];
            for (int k = 0; k < 10; ++k)
                if (!to_int(argv[i + 1 + k], v[k])) return usage("--codes needs 10 integers");
            codes.c1rs = v[0]; codes.c1cs = v[1]; codes.c2rs = v[2]; codes.c2cs = v[3]; codes.os = v[4];
            codes.tap = v[5]; codes.trime = v[6]; codes.trimo = v[7]; codes.trimx = v[8]; codes.lvl = v[9];
            have_codes = true;
            i += 10;
        } else if (a == "--idle") {
            idle = true;
        } else if (a == "--offset") {
            if (i + 2 >= argc) return usage("--offset needs WHICH VOLTS");
            long w;
            char* end;
            double v = std::strtod(argv[i + 2], &end);
            if (!to_int(argv[i + 1], w) || *end) return usage("--offset needs WHICH VOLTS");
            offsets.push_back({static_cast<int>(w), v});
            i += 2;
        } else if (a == "--trace") {
            if (i + 1 >= argc) return usage("--trace needs a file");
            trace_path = argv[++i];
        } else {
            return usage(("unknown argument " + a).c_str());
        }
    }
    rx::Params p;
    std::string err;
    if (!rx::read_params(argv[1], p, err)) {
        std::fprintf(stderr, "rx_run: %s\n", err.c_str());
        return 1;
    }
    if (have_codes) {
        std::string bad = rx::check_codes(codes);
        if (!bad.empty()) {
            std::fprintf(stderr, "rx_run: %s\n", bad.c_str());
            return 1;
        }
    }
    rx::Model m;
    if (!m.open(p, static_cast<int>(seed), err)) {
        std::fprintf(stderr, "rx_run: %s\n", err.c_str());
        return 1;
    }
    std::vector<rx::Decision> tr;
    if (trace_path) m.trace = &tr;
    m.set_codes(codes);
    m.set_idle(idle);
    for (auto& o : offsets) m.add_offset(o.first, o.second);
    uint32_t q, e;
    m.word(q, e);   // the codes take effect here; the sample time below is the one they set
    std::printf("bit_offset = %ld\n", m.bit_offset());
    std::printf("sample_time_s = %.6e\n", m.sample_time());
    std::printf("word = 0 q = 0x%08x e = 0x%x\n", q, e);
    for (long w = 1; w < nwords; ++w) {
        m.word(q, e);
        std::printf("word = %ld q = 0x%08x e = 0x%x\n", w, q, e);
    }
    if (trace_path) {
        FILE* f = std::fopen(trace_path, "w");
        if (!f) {
            std::fprintf(stderr, "rx_run: cannot write %s\n", trace_path);
            return 1;
        }
        std::fprintf(f, "# slot path t_s y_main_v y_sum_v y_d_v d\n");
        for (auto& d : tr)
            std::fprintf(f, "%ld %d %.6e %.9e %.9e %.9e %d\n", d.slot, d.path, d.t, d.y_main, d.y_sum, d.y_d, d.d);
        std::fclose(f);
    }
    return 0;
}
