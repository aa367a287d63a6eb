# Schematic generators

Each xschem cell in `cells/` is written by a generator here (python3, standard library only).
The `.sch` files are generated: edit the generator, rerun it, and commit both. The first text
line of each schematic names its generator; `tests/test_schgen.py` checks that every generator
still reproduces its committed schematic byte for byte.

| generator | writes | cell |
|---|---|---|
| `bbpd.py` | `cells/bbpd.sch` | StrongARM sense amplifier + NAND SR latch (bang-bang phase detector) |
| `rx.py`   | `cells/rx.sch`   | inverter receiver for the 50 MHz reference (ref, refb) |
| `obuf.py` | `cells/obuf.sch` | four tapered inverters from the DCO tap to the 100 fF clock pin |
| `dco.py`  | `cells/dco.sch`  | three current-starved stages, 6-bit MIM band bank, 11-bit steered PMOS fine DAC |
| `div.py`  | `cells/div.sch`  | TSPC Johnson-register divider, N = 14..22, retiming flop, div/divb splitter |
| `bias.py` | `cells/bias.sch` | beta multiplier on res_high_po, falling leg, start-up, filtered vbp, vbn |
| `xsch.py` | (module)         | shared writer: file header, text, pins, labels, kit devices, command line (all but `bbpd.py`) |

Regenerate a cell, then its netlist:

    python3 tools/schgen/<cell>.py
    tools/netlist.sh cells/<cell>.sch

Every generator takes `-o OUT.sch` (default `cells/<cell>.sch`) and `--set '{"name": value}'`,
which overrides sizes by the names in its `SIZES` table (for sizing runs; the defaults are the
committed cell). The reason for each size sits in a text beside its device (in `div.sch`, in
the text above each group of devices).
