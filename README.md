# avtrunc

avtrunc reduces RC nets of IHP SG13G2 designs to O'Brien and Savarino pi models and proves in
ngspice, behind real SG13G2 cells, that each model keeps the delay and slew of the full net.

## Set-up

    make demo    # installs, then reduces and proves ladder_metal2_2mm behind sg13g2_inv_1 at tt_1p20V_25C
    make test    # installs, runs the tests and the sign-off

The project needs the ihp-sg13g2 kit in `$PDK_ROOT`, ngspice 45 with libngspice, and the sign-off
command `signoff`. Only the last line `SIGNOFF PASS` of `signoff run signoff/nets.toml` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

| verb | does |
|---|---|
| `avtrunc cases` | writes the test nets into `tests/cases/` from kit metal data, as SPEF and SPICE |
| `avtrunc reduce SPEF --cell CELL --sink-ff C --out FILE` | writes each net's pi as `*R_NET` SPEF and OpenSTA Tcl |
| `avtrunc prove --driver CELL --corner NAME` | proves the pi of every case net against the full net |
| `avtrunc report` | writes `reports/proof_pi.md` from the proof records |
| `avtrunc pending` | fails when an accuracy row stands on `signoff/pending` |
