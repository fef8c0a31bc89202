# Segnest

## 1. Design

Segnest is a Python sizing tool for three-stage CMOS amplifiers on IHP SG13G2 with the 1.2 V sg13_lv devices. A TOML specification (`specs/amp3.toml`) names the topology, the operating conditions, the corners and the target rows. From a sizes file Segnest writes a SPICE netlist through a Jinja2 template per topology (nmc, nmcnr, rnmc and proposed), with every size a `.param` of the subcircuit, and simulates it at every corner in batch ngspice. It is proved by `amp3`, the proposed scheme with single-capacitor compensation, which is laid out, checked and simulated again after extraction.

The sizes are held in `sizes/<cell>.toml`, and the netlists `netlists/<cell>.spice` are generated from them and committed. The cells are `amp3` (proposed) and the reference schemes `nmc`, `nmcnr` and `rnmc`.

## 2. Use

The two commands below cover normal work. Both run from the root of the repository.

| command | action |
|---------|--------|
| `make venv run` | sets up the Python environment in `.venv/` and runs `segnest evaluate specs/amp3.toml`, which simulates the current sizes of amp3 with the loop, psrr, step, noise, ring and ac testbenches and the comp bench at the seven corners, takes the offset over 30 mismatch samples at tt of the specification and writes `reports/amp3/proposed.md` (`make run JOBS=2` runs two ngspice processes at once) |
| `.ci/run` | installs what is missing and runs `make test`, which renders every netlist, builds the layout and the gm/ID tables from source, runs the unit tests, the damping study, the Routh–Hurwitz sample, the equation report, the evaluation and the sign-off with its planted faults, writes the sign-off report of that run to `build/reports/signoff.md`, and prints the pending list |

The specification's VDD, CL, VCM and IBIAS reach every testbench as deck parameters, whose defaults are the sign-off conditions (1.2 V, 10 pF, 0.6 V and 10 uA). amp3 is compensated for CL = 10 pF, and a lighter load must be brought up to 10 pF with a capacitor on OUT. With less load the unity-gain frequency rises toward the poles of the inner nodes and the phase margin falls, to 54.66 deg at ff_cold with 5 pF, below the limit of the pm row. A load of a few picofarads or less leaves little or no phase margin, and the follower can then oscillate. At 20 pF every binding row that the evaluation simulates is met, and the slew stretch row, met at 10 pF, is missed with 4.597 V/us at ss_hot. These figures come from `segnest evaluate` of `tests/cases/spec_cl5p.toml` and `tests/cases/spec_cl20p.toml` on the schematic netlist at commit eadf210.

A corner without a supply in its name runs at the specification's VDD. Every testbench runs on every topology. A figure that probes an inner node which the topology does not have (V3 exists only in the proposed scheme) is listed in the report as not applicable, with its reason. A row whose figure no testbench prints is refused when the specification is read.

The report gives each figure at each corner, then the worst corner of each row: the least value for a min row and the greatest for a max row. It names the commit and the tool versions of the run. One ngspice process per corner and testbench reads the kit's libraries once and runs every candidate of its batch, each set with `alterparam` and `reset`. The processes run in parallel up to the core count, which is the default of `--jobs` in every command. The folder of a mismatch sample is kept only when the sample fails, or with `--keep`.

The commands of the package are listed in the following table.

| command | action |
|---------|--------|
| `segnest render SIZES -o NETLIST` | writes a sized netlist from a sizes file |
| `segnest gmid SPEC -o build/gmid` | sweeps sg13_lv_nmos and sg13_lv_pmos at every corner of the specification into gm/ID tables |
| `segnest evaluate SPEC` | simulates the current sizes at every corner and writes the report per corner |
| `segnest mc NETLIST --samples 30` | offset of the follower over mismatch samples, each a fresh ngspice parse of the netlist and the models with a fixed seed, with its sigma and mean |
| `segnest mc NETLIST --bench margins --corner C --samples 200 --report FILE` | VDS less VDSAT of M9 and M12 and the level of V3 with OUT at 0.35, 0.6 and 0.85 V over mismatch samples at each corner given (the mismatch section of its process, `ss_hot_1v14` for VDD 1.14 V), with mean, sigma, least and greatest and the seed of the least margin |
| `python -m segnest.crossings` | runs the loop, psrr, step and margins testbenches on the extracted netlist of the last `signoff run` at the nine crossings that the sign-off corners leave out, judges the rows of the specification and the goals of `signoff/amp3.toml`, and writes `reports/amp3/crossings.md`; it is run outside CI after every change of the layout |
| `python -m segnest.spice.speed` | times a batch of 50 candidates in one ngspice process against one ngspice start per candidate |
| `python -m segnest.sizing.sample` | gives 200 sampled candidates of each topology a Routh–Hurwitz verdict and holds it to closed-loop `.pz`, writing every miss to `reports/routh_misses.csv` with its kind (a disagreement, an undecided `.pz` or an undecided criterion) |
| `python -m segnest.sizing.equations` | evaluates the sympy models of the four topologies at tt beside the loop and psrr benches and writes `reports/equations.md` |
| `python -m segnest.signoff_report` | writes `reports/amp3/signoff.md` from `report.json` and `spec/table.md` of the last `signoff run`, transcribed with the commit of the tree that was signed off |

`make study` repeats the inner-loop damping study of amp3 (poles of the linear model with ngspice `.pz`, and the ring testbench) at tt, ss_cold and ff_hot, and fails when a pair is damped below 0.5 or the loop rings. Its committed report is `reports/amp3/compensation.md`, written by `python -m segnest.compensation`. A fresh run must equal the committed report in every line but the one that names the run.

The reference schemes and amp3 at other loads are evaluated from the specifications in `tests/cases/` (`spec_nmc.toml`, `spec_nmcnr.toml`, `spec_rnmc.toml`, `spec_cl5p.toml` and `spec_cl20p.toml`), for example `segnest evaluate tests/cases/spec_nmc.toml`, which writes `reports/nmc/nmc.md`.

`make test` alone does the same as `.ci/run` on a machine that is already set up. `make netlist` renders every netlist again after a change to the sizes, and `make test` fails while a committed netlist differs from a fresh render.

## 3. Tools

The tools below are installed separately and must be on PATH. The PDK is found under `PDK_ROOT` (default `/opt/pdk`), and the Makefile sets `PDK=ihp-sg13g2`.

| tool | used for |
|------|----------|
| `signoff` | DRC, LVS, extraction and the specification rows |
| ngspice | simulation, also by `signoff` |
| KLayout | layout generation |
| Magic | called by `signoff` |
| Netgen | called by `signoff` |
| IHP SG13G2 PDK | models, devices and rule decks, in `$PDK_ROOT/ihp-sg13g2` |

## 4. Sign-off

The block is signed off only when the last line of `signoff run signoff/amp3.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that every item which failed is listed in `signoff/pending`, one row each with its reason.
