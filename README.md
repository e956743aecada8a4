# argyle-sizer

    make             # builds the gm/ID tables, their summary, the sizing and the line driver's netlist, GDS and LEF
    make tables      # sweeps the gm/ID tables in ngspice into build/tables (JOBS runs at once, default nproc)
    make size        # sizes the driver from its description and the tables into build/line_driver
    make check       # cargo, study and layout-check tests, the table build and its ngspice hand checks, the whole build, the own layout checks, the rails study, signoff run and the pending list
    make check-layout # the pair read back from its GDS, and the own guard-ring, LU.b and wide-spacing checks on every drawn cell
    make agree       # the model's loop crossovers, second poles and closed-loop bandwidths against the last sign-off run
    make rails       # supply and crowbar current with vin at each rail, at the corners and crossings, into build/studies/rails/summary.txt
    make crossings   # loop margins, crossovers and closed-loop bandwidth at ss_bcs, ff_wcs and ss_cold on the committed netlist, into build/studies/crossings/summary.txt (not part of make check)
    make loop-spread # what spreads each loop's crossover over corner, ibias and swing, into build/studies/loop_spread/summary.txt
    make drawn-loops # loop_p and loop_n at ff through signoff sim with the five drawn cells extracted (not part of make check)
    make mc          # 300 mismatch samples of iq and thd through signoff sim, 30 independent seeds of iq, and doc/monte_carlo_tt.rst, monte_carlo_ff.rst and monte_carlo_ss.rst

argyle-sizer sizes a class-AB unity-gain line driver on IHP SG13G2 (50 ohm in parallel with 15 pF, 3.3 V) and writes its SPICE netlists, GDS and LEF from one typed description. The driver follows the buffer of the thesis "Design and Analysis of a 3.3V, Unity-Gain, CMOS Buffer Amplifier" (chapters 2 and 3), moved to the kit's 3.3 V devices. A self-biased rppd current reference, the bias neighbour, will be the second block built with the same tool.

The layout of every cell below the top level (the output pair, both error amplifiers, the quiescent-current control and the bias network) with the own layout checks, the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, the circuit model with its sizer, the netlist of the whole driver, its iq, dc, loop, ac, thd and step testbenches and the agreement table are built so far. The driver is simulated on its schematic until its layout exists, and the schematic is written one instance per drawn finger, the form that Magic extracts, so that it carries the same device models as the extracted block will. The open parts and unmet figures stand in `signoff/pending`, which `make check` prints at the end of every run. The block, its tables and its design review are described in the documents "Line driver", "gm/ID tables" and "Design review" under doc/.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `argyle-sizer netlist` | designs/line_driver.toml, build/line_driver/sizing.json | build/netlist/line_driver/*.spice, one subcircuit a file with one instance of the kit device per drawn finger, and line_driver.spice, which includes them; prints the count of MOS instances |
| `argyle-sizer layout` | the description, layout/pcells.py | build/gds/devices.gds (kit PCells) and build/gds/output_pair.gds |
| `argyle-sizer cells` | the description, build/netlist/line_driver, build/line_driver/sizing.json (drain currents), layout/pcells.py | build/gds/units.gds and capacitors.gds (the kit's PCells), and build/gds/bias_network.gds, iq_control.gds, error_amp_p.gds and error_amp_n.gds |
| `argyle-sizer check-layout` | build/gds/output_pair.gds | a report on standard output; exits with 1 on a finger off its net, an open dummy or a narrow output line |
| `argyle-sizer lef` | build/gds/output_pair.gds | build/lef/output_pair.lef |
| `argyle-sizer tables --jobs N` | designs/tables.toml, the kit's cornerMOShv.lib | build/tables/<corner>/<model>.tsv and <model>_triode.tsv, build/tables/mismatch.tsv (A_VT), build/tables/mismatch_length.tsv (the kit's per-instance length draw), run folders under build/tables/run |
| `argyle-sizer summary` | designs/tables.toml, build/tables | build/doc/tables.rst and build/doc/charts/*.svg |
| `argyle-sizer size` | designs/line_driver.toml, build/tables | build/line_driver/sizing.json (every device, C_C, R_C, bias widths and the predicted figures at each corner and bias point), build/line_driver/sizing.rst, and a report on standard output |
| `argyle-sizer agree` | build/signoff/line_driver/spec/values.csv, build/line_driver/sizing.json | a table on standard output |

Every MOS is drawn as fingers of one width, and src/fingers.rs splits a device into them for the sizer, the netlist writer and the layout writer alike. The sizer sizes each device group (an input pair, a mirror, a tail with its second-stage source, a cascode) at every width of `[fingers]` in the description, and takes the widest finger whose group needs at most `tolerance` (0.1) more width than the best one and leaves the narrowest device at least `least` (4) fingers. The lead devices, M7 and M14 and the bias network are trimmed by whole fingers, so they keep at least `least_trimmed` (16). The kit's short NMOS carries up to 2.7 times more current per um in 2 um fingers than in 50 um ones near threshold (L = 0.5 um, ss, -40 C), so the input pair of EP stays at 2 um while the current sources take 50 um. The bias network keeps the narrowest finger, and each tail is rounded to a whole number of N of its fingers that splits into two halves. The lookup refuses a finger width that the tables do not hold, and the sizer refuses a description whose widths were not swept.

`argyle-sizer size` exits with 0 when every target of the description is met, 2 when the sizing ran but left targets unmet (the report and sizing.json list them with the best figure reached), and 1 on an error. `make` accepts 2, because the unmet figures stand on the pending list. The circuit model is in src/model: the DC operating point from the tables, the loop and closed-loop responses by nodal analysis, the equations of the thesis, the worst-corner pick and the mismatch budget. `make test-model` runs its tests, and the faults worst_corner_swap and rc_drops_cap_term of sign-off run them on a patched copy.

`argyle-sizer agree` pairs the predicted crossover (ugf) and second pole (p2, where the loop phase has fallen 135 degrees from its low-frequency value) of each loop with the figures that sign-off measured at the same corner, ibias and input point, and the predicted closed-loop bandwidth at vmid (bw_3db_mhz) with the bw_3db row of the ac testbench (15 pF). values.csv labels a value only by its row, corner and netlist, so the values are taken in the order that the decks print them, with the point in the outer loop and ibias of 5.6, 7.5 and 9.4 uA in the inner loop. loop_n and loop_p print vin at 0.5 V from vmid first and then the point where vout sits there, the sizer's loaded peak, and loop_both prints vmid and then vin at 0.5 V either side. Only the loaded peaks of loop_n and loop_p and vmid of loop_both are paired, because the sizer predicts no other point and keeps each loop alone at vmid as a design figure that no deck reads. agree reads the `foreach` lines of the three loop decks and the ac deck in benches/ (`--benches`) and refuses to pair when they differ from that order. A pair is a miss when the ratio of predicted to measured differs from 1 by more than 0.30. The schematic and extracted netlists are paired each on their own. loop_both is compared on its ugf only, because the limits carry no p2 row for it, and the sizer's corners ss_cold, ss_bcs and ff_wcs have no measurement. The command exits with 0 when every pair agrees, 2 when the table holds misses, and 1 when the table cannot be made (a missing file, row or column, a value that is not a positive number, a count that does not fit the deck, a deck whose loops run in another order, a rest point without its predicted bandwidth, or a corner or point that only one file has). `make agree` accepts 2, because the agreement row stays on the pending list while misses stand.

`python3 studies/compensation.py` edits the netlist of revision 971ec45, the last with C_C across M4, into the variants of the compensation study in doc/line_driver.rst and runs loop_n, loop_p, ac and dc on each at tt, ss and ff, one thread an ngspice run, in build/studies/compensation. It reads the base netlist with `git show`, so it runs from a clone with that revision.

`python3 studies/mismatch_shares.py` runs the iq testbench at one corner (`--corner`, tt unless told) with the kit's mismatch models on one group of devices or one kind of draw at a time (300 seeds from 4001 each) and with an offset source in series with each feedback gate, and prints the sigma of the quiescent current of each and its slope against offset. A group holds every finger instance of its devices, and each finger draws its own mismatch. The shares in doc/line_driver.rst come from it.

`python3 studies/rails.py` runs the rails testbench on the built netlist (`--netlist`) at tt, ss and ff and at the crossings below, each in its own run folder under build/studies/rails. It prints a table of the supply current at each rail and the greatest supply and crowbar current at each corner and ibias, and a last line with the greatest of each and where it was found. The crowbar current is judged against the rating of the output line, 15 mA (`--limit-ma`). A crowbar over the limit is reported in the last line and does not change the exit code, so `make check` fails only when a run fails.

`python3 studies/crossings.py` runs loop_n, loop_p and ac on a netlist (`--netlist`, netlist/line_driver unless told) at ss_bcs, ff_wcs and ss_cold of the table below, each corner and testbench in its own run folder under build/studies/crossings, with one thread a run and `--jobs` runs at once. It prints a table for each corner with the phase margin, crossover and second pole of both loops at their input and output points and the closed-loop bandwidth at vmid, each at every ibias, and writes the same table to summary.txt. The input point holds vin at vmid - 0.5 V for loop_n and vmid + 0.5 V for loop_p, and the output point holds vout there, at the vin that the testbench's dc search finds. The rows name each point (for example vin = vmid + 0.5 V and vout = vmid + 0.5 V), and the last column gives vin - vmid. A run also fails when a point is missing, out of order or unreadable, or when the vin of an output point is not the one that its dc search found. The last line gives the least margin of each loop and the least bandwidth with where they were found, and the count of figures below the limits. The limits are the minimums of the pm_loop_n, pm_loop_p and bw_3db rows of signoff/line_driver.limits.toml. When that file cannot be read, 60 degrees and 100 MHz are built in and named on standard error. `--pm-limit` and `--bw-limit` override either. A figure below its limit is marked on its row and counted in the last line without changing the exit code, so the study fails only when a run does. `make crossings` runs it on the committed netlist and is not part of `make check`.

| Corner | MOS | Resistors and capacitors | Temperature | vdd |
|---|---|---|---|---|
| tt | mos_tt | res_typ, cap_typ | 27 C | 3.3 V |
| ss | mos_ss | res_wcs, cap_wcs | 85 C | 3.0 V |
| ff | mos_ff | res_bcs, cap_bcs | -40 C | 3.6 V |
| ss_cold | mos_ss | res_wcs, cap_wcs | -40 C | 3.0 V |
| ff_hot_low | mos_ff | res_bcs, cap_bcs | 85 C | 3.0 V |
| ss_bcs | mos_ss | res_bcs, cap_bcs | 85 C | 3.0 V |
| ff_wcs | mos_ff | res_wcs, cap_wcs | -40 C | 3.6 V |

`python3 studies/p2_nodes.py` finds the nodes that set p2 of one loop (`--loop n` or `p`) at one spec corner (`--corner`, ff unless told), one ibias (`--ibias`, 5.6 uA) and one or both points of the loop testbench (`--point input`, `output`, or both; output unless told), on the committed netlist unless `--netlist` names another. The input point holds vin at vmid - 0.5 V for loop n and vmid + 0.5 V for loop p, and the output point holds vout there, at the vin that the testbench's dc search finds. For every node of the amplifier under test (error_amp_n or error_amp_p, whose ports include the output gate and vout), the netlist is copied with a capacitor of `--delta-ff` (20 fF) from that node to ground, and the loop testbench is run cut to the one point, so that p2 is measured exactly as the testbench measures it. The rails and vin are held by sources of the testbench, and fb carries the injected signal, so these four are not perturbed. The capacitance of each node is read at the operating point of the same corner, ibias and vin, which at the output point is the vin that the unperturbed run found. The devices on the node, each finger instance as a device, are copied into a deck of their own with every terminal held at its operating voltage, and the node is driven at 100 kHz. The kit's PSP devices print capacitances at the operating point that differ from the ones loaded into the AC analysis (the source of a 750 um / 2 um sg13_hv_pmos at ff reads 2.98 pF printed and 1.74 pF driven), so the share is taken from the driven value, and the printed value is shown beside it.

| Column | Meaning |
|---|---|
| p2 MHz | p2 with the capacitor on the node |
| MHz/10fF | the shift of p2 from the unperturbed run, per 10 fF |
| 1/p2 %/10fF | d(1/p2)/dC, in percent of 1/p2 per 10 fF |
| C op fF | the node's capacitance from the capacitances that the devices print at the operating point. The rppd resistors print none and are left out. |
| C ac fF | the node's capacitance, driven at 100 kHz |
| share % | C ac times d(1/p2)/dC, in percent of 1/p2 |

The nodes are ranked by share. A capacitor that raises p2 gives a negative share, which is marked "raises p2" and ranked below the positive ones. The shares do not add up to 100 %, because a capacitance between two moving nodes (C_C, the gate-drain overlaps) is counted at both of its ends. Each table goes to standard output and to summary.txt in its run folder under build/studies/p2_nodes (`--out`), and build/studies/p2_nodes/summary.txt collects the tables of every case in that folder. The study also fails when a run prints a point other than the one it was given, or when a run with a capacitor finds its output point at another vin than the unperturbed run.

`python3 studies/split_fingers.py` copies a netlist folder in the `w=... ng=...` form of revisions before the netlist went per finger (`--netlist`, netlist/line_driver unless told) into `--out`, with every MOS cut into the least number of one-finger instances XNAME_1 to XNAME_k whose width is at most `--max-finger-um` (10) and lies on the 10 nm grid, and prints the count of instances of each file and in total. It fails on a line it cannot read, a missing folder or a folder without .spice files. It made the split column of the three-form table in the line driver document.

`python3 studies/node_margin.py` checks the model's change of margin for one amplifier net against the bench. It copies a netlist folder (`--netlist`, build/netlist/line_driver), adds `--delta-ff` (50 fF) from one net (`--node`) of one amplifier (`--amp en` or `ep`) to ground, runs that amplifier's loop testbench through `signoff sim` cut to its output point at one corner and ibias (`--corner`, `--ibias`, where the model's margin of that loop is least unless told) on the copy and on the bare netlist, and prints the measured change of pm per 10 fF beside the model's from sizing.json (`--sizing`) with their ratio. The output point puts vout at vmid - 0.5 V (en) or vmid + 0.5 V (ep), as the sizer's loaded peak peak_n or peak_p does, so the testbench finds its own vin for it. The study fails when the sizer's point in sizing.json has vout more than 1 mV from there, and it prints the vin of the testbench and of the model side by side. A wrong sign or a ratio outside 0.5 to 2 is marked a miss without changing the exit code; a failed run, an unparsed value or a missing net fails the study.

`python3 studies/drawn_loops.py` runs the loop testbenches on the line driver with its five drawn cells (output_pair, bias_network, iq_control, error_amp_p and error_amp_n) replaced by their extracted netlists. It runs `signoff extract` on the five cells (`--no-extract` reuses build/extracted) and holds the ports of each extraction, in order, to its built schematic. It then writes build/drawn/line_driver/line_driver.spice, the built top level with its includes pointing at the extractions, and the configuration build/drawn/line_driver.toml, which lists line_driver alone with that netlist. The five cells need no entries of their own, because signoff takes the subcircuits of a cell from its own files first and the benches instantiate line_driver only. With the five cells listed as well, signoff writes the same netlist for the run. Each testbench (loop_p and loop_n unless others are named) runs through `signoff sim ... --schematic --samples 0` at each corner of `--corner` (ff), one ngspice thread a run and `--jobs` runs at once, in its own folder under build/drawn/runs. The study prints every figure of the run log with the deck's point lines and the rows that signoff judged, then the least pm_deg of each testbench with its point and the time of each run. signoff calls those rows met or missed "on the schematic" even with the extractions in, because line_driver itself has no layout. `--schematic-only` runs the built schematic instead, and `--compare` runs both. A missed row is reported as measured, and a failed run, an extraction that fails or does not match, a missing pm_deg at a point or a value that is not finite fails the study. `make drawn-loops` runs it, with options in DRAWN_LOOPS, and is not part of `make check`.

`python3 studies/loop_spread.py` runs the spread testbench on a netlist (`--netlist`, the committed netlist/line_driver unless told) at tt, ss and ff (`--corners`), each in its own run folder under build/studies/loop_spread, and writes its tables to summary.txt there. The driver is held as a follower with fb_n and fb_p on vout and 50 ohm to vmid, with vin at vmid (rest), vmid - 0.5 V (peak_n) and vmid + 0.5 V (peak_p), the input points of the loop benches, and at each ibias. For each loop the first table gives the gate voltage and gm of the output device that the loop drives and its output factor gm R_L / (1 + gm R_L), the gm of the fed input device (M2 in EN, M9 in EP) and the degenerated gm_in = gm / (1 + gm RD / 2), R_C and C_C. The second table gives the ratios that split the spread of the loop-alone crossover: peak over rest of the output factor and of R_C at every corner and ibias, ff over ss of gm_in, the output factor and C_C at rest, and 9.4 over 5.6 uA of gm_in and the output factor at tt and rest. A ratio whose corners were not run is reported as not made.

The study finds the devices of each amplifier in its subcircuit instead of by name. The input device is the one gated by fb, RD is the resistor on its source, C_C is the capacitor on vout, and the lead devices are every MOS from out to the other plate of C_C, so a single lead device (MC1, MC2) and a complementary pair (MC1 with MC1P, MC2 with MC2N) are read alike. R_C is one over the sum of their gds. A device is every finger instance of its name (XM2_1 and on), and each of its figures is summed over them. The study fails when no device joins out to the lead node or when any other element sits on it. The device names reach the deck as ngspice variables set in a control block ahead of its own, so benches/spread.sp does not run alone. RD is r_dc of the kit's r3_cmc instance, its voltage over its current with both heads included (r_ac leaves the heads out, 70 ohm less at 1 um width). C_C is the capacitance of the kit's MIM instance in the operating point, so it follows the capacitor corner. gm_in takes gm alone, and M9 has its bulk on vss, so its gm_in leaves gmb out (0.17 gm at tt, 7.5 uA and rest) and reads about 8 % high. Every figure but the gate voltages must be positive. `make loop-spread` runs the study on the committed netlist and is not part of `make check`.

`python3 studies/iq_control.py` scales the fingers of M7 and M14 in the built netlist, adding or removing finger instances (XM7_1 and on) of the sized finger width, and runs the iq testbench at one corner (`--corner`, tt unless told). It prints iq_ma and the current of MN at each width factor (0.5, 0.7, 1, 1.4 and 2 unless others are given), the slope of iq_ma between the least and the greatest factor, and the factor at which iq_ma reaches 5 mA (`--target-ma`), found by 12 halvings between 1 and 16 times. The study fails when 16 times stays short of the target or 1 times already reaches it. `python3 studies/mc_iq.py` runs the iq testbench with the kit's mismatch models of one corner (mos_tt_mismatch, mos_ss_mismatch or mos_ff_mismatch by `--corner`) over 30 seeds of its own from 2001 (`--first-seed`), outside sign-off, and names the corner in its summary line, and `make mc` puts its result beside 300 samples of sign-off at tt, ff and ss in doc/monte_carlo_tt.rst, monte_carlo_ff.rst and monte_carlo_ss.rst, with the predicted sigma of the sizer at tt. Every study fails on an ngspice error or abort line, a non-zero exit, a short count or a value that is not finite, and `make test-studies` (called by `make check`) runs their tests.

`make views` copies the built netlists, LEF, table summary and charts into netlist/, lef/ and doc/, where they are committed. Sign-off holds the committed copies equal to the ones just built.

The tables are swept in the form of the netlist, each point an instance of one finger (`ng=1`) at every finger width that the description allows (2, 5, 10, 25 and 50 um), because the kit's model gives one instance of many fingers other small-signal values than the same fingers as instances of their own, and Magic extracts the latter. They are swept by one ngspice run a corner of cornerMOShv.lib, one mismatch run at mos_tt for A_VT and one run for each length and VSB of the length draw, each with one thread in its own folder under build/tables/run, with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2 set. `make tables` removes the run folders (about 2.4 GB) once the tables are written, because sign-off copies the project whole for each fault only while it stays under 3 GB. The tables themselves (about 1.4 GB with their run folders) are not committed. The lookup in src/tables/lookup.rs reads them and refuses a value outside the swept grid. Its unit tests read the extract in tests/cases/tables, which tests/cases/tables/cut.sh cuts from built tables. The tests that need ngspice and the built tables are marked ignored and run by `make test-ngspice`, which `make check` calls. The testbenches in benches/ are plain ngspice decks that instantiate `line_driver` and take vdd, rload and cload from sign-off, which runs them at tt, ss and ff (`signoff sim signoff/line_driver.toml loop_n --corner ff` runs one while designing). tests/benches.rs runs each deck on behavioural stand-ins for line_driver (tests/cases/standin_*.spice), whose figures follow by hand. They need ngspice and the kit but no tables, so a plain `cargo test` runs them. Every finger is an instance of its own, so iq, rails and spread sum the currents and gm of MN and MP over their fingers. Each of these decks states the finger counts of the description once, which a test holds to designs/line_driver.toml, and quits when a finger is missing.

| Testbench | Analysis | Figures |
|---|---|---|
| iq | operating point at ibias of 5.6, 7.5 and 9.4 uA | iq_ma (the greatest of the three), iq_point_ma, mc1_overdrive_v, mc2_overdrive_v, mn_ma, mp_ma |
| dc | DC sweep of vin from vmid to each rail into 50 ohm, at each ibias | swing_vpp (the least), swing_point_vpp |
| rails | DC sweep of vin from vmid to each rail in 5 mV steps into 50 ohm, at each ibias | supply_vss_ma, supply_vdd_ma, supply_falling_ma, supply_rising_ma, crowbar_falling_ma (MP while vin falls), crowbar_rising_ma (MN while vin rises), and rail_supply_ma and rail_crowbar_ma (the greatest of every point) |
| loop_n, loop_p | AC loop gain of one amplifier by double injection, with the other feedback port on vout, at vin 0.5 V from vmid and where vout is 0.5 V from vmid, at each ibias | pm_deg, ugf_mhz, p2_mhz at every point |
| loop_both | AC loop gain by double injection through the shared feedback line, at vmid and at vin 0.5 V either side, at each ibias | pm_deg, ugf_mhz at every point |
| spread | operating point of the follower at vmid and both loaded peaks, at each ibias | gate_n_v, gate_p_v, mn_gm_ms, mp_gm_ms, and en_ and ep_ input_gm_ms, rd_ohm, rc_ohm and cc_pf at every point |
| ac | AC gain of the closed loop with fb_n and fb_p on vout, at each ibias | f3db_mhz, peak_db at every point |
| thd | transient of a vpp sine at fin, four periods after one to settle, 1024 linearized points and an FFT with a rectangular window, at each ibias | thd_db (the worst of the three), thd_point_db |
| step | transient of rising and falling vstep steps with 1 ns edges about vmid, at each ibias | settle_ns (the worst of the three), settle_point_ns, rise_ns, fall_ns |

The layout writer keeps every GDS that it can assemble. While it assembles the pair, it sizes the output line and the finger straps for the peak output current with its margin at the current densities of the "SG13G2 Process Specification" (section 2.15), and refuses a layout that would not carry it. `argyle-sizer check-layout` reads the pair back from its GDS and checks that every finger lies on its net, every dummy finger is shorted to its rail, and the output line is as wide as the current needs. Guard rings, latch-up spacing and wide-metal spacing are judged by the own layout checks below, on the GDS alone.

`argyle-sizer cells` draws the cells below line_driver from their built subcircuits, reading the consecutive instances XNAME_1 to XNAME_k of one device back as one device of k fingers (it refuses a gap, a repeat, or fingers that differ in nets, model, w or l), as rows of one-finger units of the kit's PCells in guard rings, with mirrored interleaving of mirrors and pairs, a dummy at each end of each row, Metal2 tracks and Metal3 spines, rppd resistors in rows of their own and C_C as a kit MIM with both plates brought down to Metal3. Where a row's fingers are tall enough to put diffusion more than 20 um from its ring (LU.a and LU.b), full-height tap columns joined to the ring are placed mirror-symmetrically in the row. A group whose devices have odd finger counts takes a row for each such device. It refuses a model that it does not know, an NMOS whose bulk is not vss, a row whose diffusion would still lie more than 20 um from a tie, and a port that reaches no device. The document "Line driver" (section "Cells below the top level") gives the floorplan and the figures of each cell.

## Own layout checks

Three checks of the project's own judge any GDS and run in `make check-layout` on every drawn cell (the output pair, bias_network, iq_control, error_amp_p and error_amp_n). Each runs as `klayout -zz -r rules/NAME.py -rd gds=FILE -rd cell=CELL`, prints a figure for each rule and a last line NAME PASS or NAME FAIL, and exits with 0 on a pass, 1 on a violation and 2 when it cannot run (a missing or garbled file, a missing cell, or a layer that the check needs and the cell does not draw). They are KLayout Python rather than crate code, because they need merged polygons, sizing and projected edge-pair spacing on whatever shapes the kit's PCells draw, which KLayout's Region gives directly, while the crate's own GDS reader handles only the rectangles that its writer draws.

| Check | Rule | Figure |
|---|---|---|
| rules/guard_ring.py | Every MOS lies inside a closed ring of tap Activ and Metal1 with contacts on all four sides, p+ (under pSD, outside NWell) on vss for an NMOS and n+ (in NWell, clear of pSD) on vdd for a PMOS, or on a net of the PMOS's own diffusion when its well sits on its own source (`-rd nrail=` and `-rd prail=` name the rails) | For each device: closed or open, contacts on each side, the ring's net and implant |
| rules/latchup_lub.py | Every part of N+ outside a well lies within 20 um of a substrate tie ("SG13G2 Layout Rules", LU.b) | The greatest distance and its place |
| rules/wide_spacing.py | The space beside a wide line: 0.22 um on Metal1 over 0.3 um wide, 0.24 um on Metal2 to Metal5 over 0.39 um wide, each over a parallel run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2 over 5 um wide and a run above 50 um (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) | The least margin (space minus the limit) for each layer and overall, with its place |

The guard-ring check finds the devices from the geometry: every merged Activ polygon crossed by GatPoly is one device, a PMOS when it overlaps NWell, and Activ that no GatPoly crosses is tap. A device's ring is the tap polygon with the smallest hole that holds it, and a Metal1 polygon over that tap must hold it the same way. The ring's Metal1 net is traced through the vias up to TopMetal2 to its label. The LU.b check takes N+ as Activ outside pSD and NWell, channel included, and a tie as pSD-covered Activ outside NWell with at least one contact. It finds, to 1 nm, the least radius at which the ties grown by a disk of that radius cover all of N+; a cell with N+ and no tie fails. The spacing check finds the wide part of each metal by shrinking and regrowing it by half the width threshold, measures every facing space and notch by projection, and takes the run as the length of the facing edge that lies on the wide part. `-rd layers=` chooses the layers (Metal1 to Metal5 and TopMetal2 unless told); Metal1 must be drawn, and a layer that is not drawn is named in the report.

`make test-rules` runs their tests (`$PYTHON_EXE -m unittest discover -s rules -p 'test_*.py'`, with the klayout module; .ci/run sets PYTHON_EXE to /opt/eda/bin/python3 unless it is set). The tests draw their cases at run time into a temporary folder with the generators tests/cases/layout/ring_cases.py and tests/cases/layout/lub_spacing_cases.py, and also read the built output pair. The fault guard_ring_removed of sign-off runs `make check-layout` on a copy whose writer leaves out the ring of MN, and output_short and opened_via must fail LVS.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off, installed on the machine. `signoff run signoff/line_driver.toml` runs the kit's DRC and LVS, extraction, the LEF and rebuilt-view checks and the specification table. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. |
| KLayout | Draws every MOS from the kit's SG13_dev PCells (`klayout -zz -r layout/pcells.py`, with KLAYOUT_PATH set to the kit's klayout folder) |
| Magic, Netgen | Called by signoff |
| ngspice | Called by signoff. Also sweeps the gm/ID tables and runs the hand checks of tests/tables.rs |
| Rust (cargo) | Builds argyle-sizer |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to /opt/pdk). The crates are clap, serde, serde_json, toml, gds21 and lef21 (3.0.0-pre.2, the version the registry serves), anyhow, thiserror, sha2 (the digest of the kit's model files in each table header) and plotters (SVG charts only), with tempfile for the tests. Every package named for the project is served, so none was replaced.

## Continuous integration

`.ci/run` installs the system packages it needs, checks that ngspice, klayout, magic, netgen and signoff are on PATH, builds with the machine's Rust toolchain (RUSTUP_HOME=/root/.rustup) and a cargo home of its own, and runs `make check`, which rebuilds the tables from nothing on a clean clone. It fails when sign-off fails, and prints the agreement table and the pending list after it. On the netlist of one instance a finger a clean-clone run at d944c5f took 2615 s on 8 cores, of which the tables took 527 s, sign-off's spec stage 1154 s and its faults 318 s.
