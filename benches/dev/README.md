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
