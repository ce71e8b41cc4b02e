# plisk

plisk is a library of current-mode logic (CML) row cells for IHP SG13G2. The cells drop into ordinary `sg13g2_stdcell` rows: each is 3.78 um high, a whole number of 0.48 um sites wide, with VDD and VSS on the Metal1 rails and its wells tied under the rails as the kit's cells tie them. Every CML signal is a pair (`X`, `X_N`) that swings from VDD down by the library swing, and every tail takes its current from one bias net, `VBN`, driven by `plk_bias_1`.

The xschem schematic of each cell is its source. The netlist, layout and LEF are built from it by the `plisk` command, and the whole library is judged by `signoff`.

## Cells

| Cell | Function | Ports | Size (um) | Sites | Frame |
|---|---|---|---|---|---|
| plk_bias_1 | Replica bias for every tail | VBN, VDD, VSS | 77.76 by 3.78 | 162 | full |
| plk_cmlbuf_1 | CML buffer | A, A_N, X, X_N, VBN, VDD, VSS | 22.08 by 3.78 | 46 | compact |

The other cells of the first and second groups are listed in `signoff/pending` until they are drawn. Sizes, device tables and bench results are in `cells/README.md`, and the user guide is `doc/user_guide.md`.

## Set-up and commands

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` and these tools on `PATH`: xschem, KLayout, Magic, netgen, ngspice and `signoff`. `signoff` is the project's sign-off tool; it is not part of this repository.

On a fresh machine, two commands do all the set-up and work:

| Command | What it does |
|---|---|
| `make` | Makes the Python environment `.venv` with the `plisk` package, then builds every cell: netlist, layout and LEF under `build/` |
| `make test` | Builds every cell, runs pytest, then `signoff run signoff/plisk.toml` |

`.ci/run` installs the Debian packages that it needs, checks that the tools are there and then calls `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that fails stands in `signoff/pending` with its reason.

## Flow

| Step | Command | Tool |
|---|---|---|
| Netlist | `plisk build CELL` | xschem in batch mode, with the kit's `xschemrc` |
| Layout and LEF | `plisk build CELL` | KLayout's Python module (`klayout.db`) and the kit's SG13_dev PCells |
| Extraction | `signoff extract signoff/plisk.toml CELL` | Magic, through `signoff` |
| Checks | `plisk check --all` | `signoff run signoff/plisk.toml`, whose output and exit status are passed on unchanged |
| Characterisation | `plisk char` | not built yet |
| Demo block | `plisk block demo` | not built yet |

## Specification

The specification is locked in `signoff/plisk.limits.toml`. It is copied from the project's lock with `rsync -rl --exclude pending ../shared/lock/ .` and never edited here. `signoff run` compares the copy with the lock.

What is not met or not built yet stands in `signoff/pending`, one row each with its reason. CI prints that list at every run.

## CI

`.ci/run` installs the Debian packages that it uses, checks that the tools and the kit are on the machine, prints `signoff/pending` and calls `make test`. Every step prints its wall time. `make test` is stopped after 55 minutes, so that CI ends within its 60-minute limit, and a run that is stopped fails.

CI needs 2 cores. These times are from `bash .ci/run` with an empty HOME on a clean clone of this library's two cells.

| Cores | Netlists and layouts (s) | pytest (s) | signoff run (s) | Whole CI (s) |
|---|---|---|---|---|
| 8 | 2 | 17 | 342 | 384 |
| 2 (`taskset -c 0,1`) | 1 | 20 | 471 | 518 |
