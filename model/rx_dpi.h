// ilinkctlerx model: the DPI entry points for the logic's Verilator bench (the model's README, "The DPI entry points").
// C linkage. Every call after a failed or missing rx_model_open prints its reason on stderr and does nothing.
#pragma once

#ifdef __cplusplus
extern "C" {
#endif

int  rx_model_open(const char* param_path, int seed);   // 0 = ok; else prints the reason on stderr
void rx_model_close(void);
// rx_model_set_codes: c1rs .. c2cs 0..7; os, trime, trimo, trimx 0..127 (7 bits, offset-binary, 64 the middle);
// tap, lvl 0..63. A code out of range is refused with a message and the previous codes stay.
void rx_model_set_codes(int c1rs, int c1cs, int c2rs, int c2cs, int os, int tap, int trime, int trimo, int trimx, int lvl);
void rx_model_set_idle(int idle);                       // 1: transmitter idle (0 V differential), 0: PRBS7 + PRBS9 aggressor
void rx_model_add_offset(int which, double volts);      // drift of an offset: 0 buffer, 1 even, 2 odd, 3 error slicer
void rx_model_word(unsigned int* q, unsigned int* e);   // one word clock (32 UI): q[31:0] (q0 the earliest bit), e[3:0] (e0 earliest)

#ifdef __cplusplus
}
#endif
