# avtrunc

avtrunc reduces RC nets of IHP SG13G2 designs to O'Brien and Savarino pi models and proves in
ngspice, behind real SG13G2 cells, that each model keeps the delay and slew of the full net. The
models are written as `*R_NET` SPEF and as an OpenSTA Tcl file that sets the same pi for both
output edges.

## Set-up

    make demo    # installs, then proves ladder_metal2_2mm behind sg13g2_inv_1 at tt_1p20V_25C
    make test    # installs, runs the tests and the demo, then the sign-off

The project needs the ihp-sg13g2 kit in `$PDK_ROOT`, ngspice 45 with libngspice, OpenSTA (`sta`),
Yosys, and the sign-off command `signoff`. `make test` runs `signoff run signoff/nets.toml`, and
only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, which `make test` prints.

The demo prints, for every proof point, sink and edge, the full net's and the pi's delay and slew
in ps, the error in ps and in %, and the ratio of the error to its allowance (5 % of the full net's
value or 2 ps, whichever is larger). A ratio of 1 or less passes.

## Commands

| verb | does |
|---|---|
| `avtrunc cases` | writes the test nets into `tests/cases/` from kit metal data, as SPEF and SPICE |
| `avtrunc cases --design NETLIST` | writes the detailed SPEF of a mapped netlist (`tests/cases/counter/`) |
| `avtrunc reduce SPEF --out FILE` | writes each net's pi as `*R_NET` SPEF in FILE and as OpenSTA Tcl beside it |
| `avtrunc prove --driver CELL --corner NAME` | proves the models of every case net behind one driver cell |
| `avtrunc report` | writes `reports/proof_pi.md` from the proof records |
| `avtrunc pending` | fails when an accuracy row stands on `signoff/pending` |

`avtrunc reduce` takes each net's driver cell from the `*D` entry of its driver pin and each sink's
load from its pin capacitance in the corner's Liberty (`--corner`, default `tt_1p20V_25C`; the kit
ships Liberty for the two 1.2 V-class corners, so the 0.75 V corners need `--liberty`). A top-level
output port takes `[reduce] port_load_ff` from `config/avtrunc.toml`. `--sink-ff` and `--port-ff`
override the loads. Pin names in the Tcl file are OpenSTA's own, and the values are in the units of
the Liberty that gave the loads.

`avtrunc prove` runs inside `signoff` as one command bench a driver, and can be run alone with
`--case` to pick nets, `--slew-intervals` and `--load-intervals` to pick grid intervals, and
`--table` for the per-point table. Every verb takes `--help`.
