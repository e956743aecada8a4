# argyle-sizer

    make          # builds the line driver's netlist, GDS and LEF from designs/line_driver.toml
    make check    # cargo tests, the whole build, signoff run and the pending list

argyle-sizer sizes a class-AB unity-gain line driver on IHP SG13G2 (50 ohm in parallel with 15 pF, 3.3 V) and writes its SPICE netlists, GDS and LEF from one typed description. The driver follows the buffer of the thesis "Design and Analysis of a 3.3V, Unity-Gain, CMOS Buffer Amplifier" (chapters 2 and 3), moved to the kit's 3.3 V devices. A self-biased rppd current reference, the bias neighbour, will be the second block built with the same tool.

Only the output pair is built so far. The open parts and unmet figures stand in `signoff/pending`, which `make check` prints at the end of every run. The block is described in doc/line_driver.rst and the design review in doc/design_review.rst.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `argyle-sizer netlist` | designs/line_driver.toml | build/netlist/line_driver/*.spice, one subcircuit a file |
| `argyle-sizer layout` | the description, layout/pcells.py | build/gds/devices.gds (kit PCells) and build/gds/output_pair.gds |
| `argyle-sizer lef` | build/gds/output_pair.gds | build/lef/output_pair.lef |

`make views` copies the built netlists and LEF into netlist/ and lef/, where they are committed. Sign-off holds the committed copies equal to the ones just built.

The layout writer checks what it has written before it keeps the GDS: each guard ring must be closed on Activ and Metal1 with the right implant, every dummy finger must be shorted to its rail, and the output line and finger straps must carry the peak output current with its margin at the current densities of the "SG13G2 Process Specification" (section 2.15).

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, installed on the machine. `signoff run signoff/line_driver.toml` runs the kit's DRC and LVS, extraction, the LEF and rebuilt-view checks and the specification table. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. |
| KLayout | Draws every MOS from the kit's SG13_dev PCells (`klayout -zz -r layout/pcells.py`, with KLAYOUT_PATH set to the kit's klayout folder) |
| Magic, Netgen, ngspice | Called by signoff |
| Rust (cargo) | Builds argyle-sizer |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk). The crates are clap, serde, serde_json, toml, gds21 and lef21 (3.0.0-pre.2, the version the registry serves), anyhow and thiserror. Every package named for the project is served, so none was replaced.

## Continuous integration

`.ci/run` installs the system packages it needs, checks that ngspice, klayout, magic, netgen and signoff are on PATH, builds with the machine's Rust toolchain (RUSTUP_HOME=/root/.rustup) and a cargo home of its own, and runs `make check`. It fails when sign-off fails.
