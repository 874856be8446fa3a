/* Test input of tests/test_model.py: a C program that drives the model through its DPI entry points
 * (model/rx_dpi.h) the way the logic's bench does. Usage: dpi_driver PARAMS SEED NWORDS [IDLE_WORDS]
 * Prints `open = RC`, then one line a word `q = 0x........ e = 0x.`; the first IDLE_WORDS words are idle. */
#include <stdio.h>
#include <stdlib.h>

#include "rx_dpi.h"

int main(int argc, char** argv) {
    unsigned int q = 0, e = 0;
    int n, idle, rc, w;
    if (argc < 4) return 2;
    n = atoi(argv[3]);
    idle = argc > 4 ? atoi(argv[4]) : 0;
    rx_model_word(&q, &e); /* before open: a message on stderr, zeros */
    printf("before_open q = 0x%08x e = 0x%x\n", q, e);
    rc = rx_model_open(argv[1], atoi(argv[2]));
    printf("open = %d\n", rc);
    if (rc) return 1;
    rx_model_set_codes(4, 4, 4, 4, 64, 24, 127, 0, 127, 32); /* the 7-bit trims at their ends: taken */
    rx_model_set_codes(4, 4, 4, 4, 64, 24, 128, 64, 64, 32); /* trime out of range: ignored with a message */
    rx_model_set_codes(4, 4, 4, 4, 64, 24, 64, 64, 64, 32);  /* the trims at their mid code */
    rx_model_set_codes(4, 4, 4, 4, 64, 99, 64, 64, 64, 32);  /* tap out of range: ignored with a message */
    rx_model_add_offset(7, 0.1);                             /* no such offset: ignored with a message */
    for (w = 0; w < n; ++w) {
        rx_model_set_idle(w < idle);
        rx_model_word(&q, &e);
        printf("q = 0x%08x e = 0x%x\n", q, e);
    }
    rx_model_close();
    return 0;
}
