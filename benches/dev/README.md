# The behavioural development deck

Development only: it never enters the signed-off lane or `blocks/`.

`behavioural.sp` holds stand-ins with the leaf blocks' ports (ideal B and E sources, XSPICE latches and
flip-flops). `mix.py` writes a netlist in which the named leaf blocks are the transistor blocks of
`blocks/` and every other leaf is its stand-in, so the blocks can be swapped in one at a time. The lane
script runs it in place of `$SIGNOFF_NETLIST`, with the corner's header:

    python3 benches/dev/mix.py build/dev/mix.sp rx_term bias      # transistors for these two
    SIGNOFF_HEADER=<a header written by signoff, e.g. build/signoff/ilinkctlerx.sim.lane/spec/lane/tt/header.spice> \
    SIGNOFF_NETLIST=build/dev/mix.sp SIGNOFF_DIR=build/dev SIGNOFF_VDD=2.5 SIGNOFF_VDDL=1.2 \
      .venv/bin/python benches/lane.py --bits 300

What it showed is recorded in docs/sweeps.md (section "Development deck").

Not updated since the clock buffers and the resets came in: `behavioural.sp` has no stand-in for
`clkbuf` or `cml_latch_r`, and its `cmos_demux4` keeps the old ports (no `rst_n`). A mix with today's
parents needs those three first; it was not run since.
