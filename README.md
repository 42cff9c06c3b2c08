# roadbed

## 1. Design

roadbed is a Python library of SKY130 analog layout primitives. Each call
draws its cell with klayout.db and writes the SPICE subcircuit of the same
circuit, so the layout and the schematic come from one source. The first block
built from the primitives is a transconductor slice for the Gm-C biquad of a
2 MHz low-IF receiver, tuned by a 6-bit segmented current-steering bias DAC.
Its target is the cross-coupling transconductance gmc = Cm wIF of the complex
biquad in "A Low Power Base-Band Circuit for Low-IF Wireless PAN Receivers",
section III.A.

The primitives that exist now are the MOS finger row (nfet_01v8_lvt,
pfet_01v8_lvt and nfet_01v8, with their own taps), `via_stack`, `mirror`, the
common-centroid `pair` and `guard_ring`. Matched devices stand on diffusion
islands of their own, every tap row is strapped in met1, and every cell
carries a boundary at which it can be abutted to any other. A guard ring
writes its ring rule next to the GDS, and the project's ring check holds the
drawn ring to it. Every mirror and pair writes its matched groups next to the
GDS too, and the project's stress check holds their diffusion stress to the
limits of roadbed architecture, section 2.5.
Their datasheet, roadbed primitives, is in doc/prims.rst, and the findings of
the design reviews and how each is covered are in doc/design_review.rst.

## 2. Set-up

A fresh machine needs two commands, run from the repository's root. The first
runs the main job, the sign-off of the primitives. The second passes the
tests. Each installs what it needs into a virtual environment in .venv.

    python3 -m venv .venv && .venv/bin/pip install -e . && make signoff NAME=prims
    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && make test

Continuous integration runs .ci/run, which installs its packages, runs the
second command, builds every layout, runs the ring check and the stress
check and runs the sign-off of every configuration.

## 3. Sign-off

The project needs the machine's sign-off command, `signoff`. It runs the
kit's DRC, Magic and netgen LVS, parasitic extraction and the project's
benches on the extracted netlists at every corner, and holds each figure
against the specification in signoff/*.limits.toml. The last line it prints is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands on signoff/pending, the list of unmet items.

The make targets are listed below. NAME selects a configuration in signoff/.

| Command | Action |
|---|---|
| make layout NAME=prims | runs blocks/NAME.py, writes build/CELL.gds, build/CELL.spice, the ring rules build/CELL.ring.json and the matched groups build/CELL.stress.json, runs the device check on every netlist |
| make ringcheck NAME=prims | the ring check on every ringed GDS listed in build/NAME.rings, without rebuilding; fails on an open or narrow ring |
| make stress NAME=prims | the stress check on every GDS listed in build/NAME.stress, without rebuilding; fails when two devices of a matched group see unequal diffusion stress |
| make drc NAME=prims (also lvs, pex) | signoff run with --only for that check |
| make bench NAME=prims CORNER=ss VDD=1.08 | signoff sim of every bench of the configuration at that corner and supply |
| make mc NAME=prims RUNS=40 SEED=7 | signoff sim of every bench with that many mismatch samples and that seed |
| make signoff NAME=prims | the whole signoff run |
| make test | the pytest suite |

## 4. Tools and packages

The tools below are used where the machine has them. Nothing was substituted.

| Tool or package | Version | Use |
|---|---|---|
| Python | 3.11 | the library, generators and tests |
| klayout (PyPI) | 0.30 | drawing and reading GDS |
| numpy (PyPI) | 2 | numerical work in the library |
| pytest (PyPI) | 8 | tests |
| signoff | 1.6c | sign-off: DRC, LVS, extraction, benches |
| KLayout, Magic, netgen | 0.30.8, 8.3.629, 1.5.321 | called by signoff |
| ngspice | 45 | benches, with the kit's combined model library |
| sky130A | in $PDK_ROOT | the process kit |
