# LITHE specification, the machine-readable part: every bound the sign-off
# applies, the criterion both sides build the latch's constraints from, the
# limits by count, the libraries' limits, every value of the test cases'
# constraints, the CI budget and the parts not built yet.  doc/specification.md
# states each with its reason; tests/spec.test holds the two equal, every
# bound in use equal to its value here, and every part not built listed in
# tests/unmet.tsv.
#
# Each entry: SECTION ID {key value ...}.  Times in seconds, capacitances in
# farads, temperatures in C, fractions as fractions (0.05 is 5%).
#   figure: bound (relative), floor (absolute, in unit), fails (the sides on
#     which a value fails), state (built|unbuilt), use (where a built
#     figure's bound and floor live in the code: key -> variables, each
#     VARIABLE, or {VARIABLE key K} for the entry K of a dict, or
#     {VARIABLE scale S} where the code keeps the value times S),
#     unmet (the row of tests/unmet.tsv, by its start, of an unbuilt one
#     or of a built one whose measured value misses its bound).

# --- the sign-off of every library (verify) ---------------------------------
figure entry {bound 0.001 floor 1e-14 unit s fails {above below} state built
    use {bound lithe_verify::gates::entry_bound floor lithe_verify::gates::entry_floor}}
figure unseen {bound 0.05 floor 2e-12 unit s fails {above below} state built
    use {bound lithe_verify::gates::unseen_bound floor lithe_verify::gates::unseen_floor}}
figure pin_cap {bound 0.05 floor 0 unit F fails {above below} state built
    use {bound lithe_verify::gates::cap_bound}}
figure kit_extracted {bound 0.10 floor 0 unit 1 fails above state built
    use {bound {{lithe_verify::gates::kit_bound key extracted} {lithe_verify::gates::kit_bound key rc}}}}
# the one class with a wider bound, at most twice the figure's: the
# cell_rise and rise_transition tables of a cell whose output pull-up is
# single pfet fingers.  The kit's own tables give that one device 8.0-9.3
# ns*um/pF of rise_transition slope per micron where its multi-finger
# cells give 10.6-11.1 and any simulation of the kit's netlists 10.49
# (tests/kit_evidence.test; doc/kit-agreement.md)
figure kit_single_finger_rise {bound 0.20 floor 0 unit 1 fails above state built
    use {bound {{lithe_verify::gates::kit_class_bound key extracted} {lithe_verify::gates::kit_class_bound key rc}}}}
figure kit_plain {bound 0.25 floor 0 unit 1 fails above state built
    use {bound {{lithe_verify::gates::kit_bound key plain}}}}
figure kit_cap_extracted {bound 0.10 floor 0 unit F fails {above below} state built
    use {bound {{lithe_verify::gates::kit_cap_bound key extracted} {lithe_verify::gates::kit_cap_bound key rc}}}}
figure kit_cap_plain {bound 0.25 floor 0 unit F fails {above below} state built
    use {bound {{lithe_verify::gates::kit_cap_bound key plain}}}}
figure constraint_margin {bound 0.05 floor 5e-12 unit s fails {pessimistic optimistic} state built
    use {bound lithe_verify::gates::margin_bound floor lithe_verify::gates::margin_floor}}
figure latch_path {bound 0.01 floor 1e-12 unit s fails {above below} state built
    use {bound lithe_verify::gates::latch_bound floor lithe_verify::gates::latch_floor}}
# report_monitor: OpenSTA's delay of each timed path of tests/cases/paths.v
# from the libraries against the transistor-level run of the same path,
# each input edge, every temperature of the run
figure path_delay {bound 0.10 floor 0 unit s fails {above below} state built
    use {bound lithe_verify::gates::path_bound}}

# --- what verify signs off --------------------------------------------------
# The accuracy gates: a cell whose model misses one of them, in any library
# of a run, is left out of every library verify signs off for the run (the
# libraries a user takes, DIR/signoff/), and stands in tests/unmet.tsv by
# name with its measured error, in a row "left out of JOB: CELL", until it
# passes.  A miss of any other figure, and anything a check did not cover,
# fails the sign-off.  The kit figures judge a library at the kit's own
# conditions (sweep kit), each on the library's own netlist: beside a
# library on the extracted or rc netlist the plain netlist's figure is
# reported, and judges only a library made on it.
signoff leave_out {gates {kit_extracted kit_single_finger_rise kit_plain kit_cap_extracted kit_cap_plain unseen}
    unmet "left out of"}

# --- figures of parts not built yet -----------------------------------------
figure sdf_iopath {bound 0.001 floor 0 unit s fails {above below} state unbuilt
    unmet "SPEF and SDF"}
figure leakage {bound 0.05 floor 1e-12 unit W fails {above below} state unbuilt
    unmet "leakage power"}
figure internal_power {bound 0.10 floor 1e-15 unit J fails {above below} state unbuilt
    unmet "internal power"}
figure guardband {bound 0.001 floor 0 unit s fails {above below} state unbuilt
    unmet "guardband table"}

# --- the latch's constraints: the criterion both sides use ------------------
# pushout: the data -> output delay at most pushout times the relaxed run's;
# band: the output within band x VDD of its level; settle: when "settled" is
# read, after the last ramp ends, with settle_load (s per F) more per farad
# of load on the output (20 ps per fF: a heavy load's output still moves
# 1 ns after the latch has resolved)
criterion latch {pushout 1.10 band 0.10 settle 1e-9 settle_load 2e4
    use {pushout {lithe_verify::gates::pushout lithe::latchprobe::pushout}
         band {lithe_verify::gates::level lithe::latchprobe::band}
         settle {lithe_verify::gates::settle {lithe::latchprobe::settle scale 1e9}}
         settle_load {lithe_verify::gates::settle_load lithe::latchprobe::settle_load}}}
# the loads every value holds at: each search starts at every step-th
# index_2 of the output's delay grid from the smallest and the largest
# (its max_capacitance), and the loads around those that ruled it at a
# neighbouring temperature where it starts from one; then puts a load
# between each ruling load and its neighbours into the search (a load of
# the delay grid, else their geometric midpoint) until they lie 2^-refine
# of the coarse loads' spacing apart, run at both ends of the bracket: one
# that fails at the passing end climbs from there by climb final brackets
# (one: most such loads lie within one of it, ties of the criterion at that
# scale), doubled each round; one that ties joins the ruling loads
criterion loads {step 2 refine 5 climb 1
    use {step lithe::latchprobe::load_step refine lithe::latchprobe::load_refine climb lithe::latchsearch::climb_first}}
# bisection by count: the passing end after this many halvings is written,
# so that every value lies at or above its entry's largest threshold over
# the load range and within this resolution of it (where measured to miss,
# its row of tests/unmet.tsv)
criterion bisection {iterations 12 use {iterations lithe::bisect::iterations}
    unmet "the latch's constraints at every load on Q within the search's resolution"}

# --- limits by count, checked before any simulator starts -------------------
limit tran_points {max 400000
    use {max {lithe_verify::gates::max_points lithe::limits::max_tran_points}}}
limit grid_points {max 256 use {max lithe::limits::max_grid_points}}

# --- what the sign-off samples beyond the grid, and the planted faults ------
sample random_points {count 8 use {count lithe_verify::gates::random_points}}
# a fault just past a tolerance moves a value by near x the allowed error, one
# just inside by inside x it
sample planted {near 1.5 inside 0.5 use {near lithe_verify::gates::near inside lithe_verify::gates::inside}}

# --- temperatures ----------------------------------------------------------
# The sky130 models were fitted below 125 C: at or above it every deck and
# library is marked as an extrapolation of the models.
limit extrapolation {from 125
    use {from {lithe_verify::gates::extrapolation_from lithe::cond::extrapolation_from}}}
sweep ci {temperatures {-40 25 100 125 150}}
sweep full {from -40 to 150 step 5}
sweep kit {corner tt vdd 1.80 temperatures {25 100}}

# --- the libraries' limits (written by the characteriser, read by STA) -------
# every input pin's max_transition; each output pin's max_capacitance (the
# largest load of its tables); an output's max_transition is the largest
# transition in its own tables
library max_transition {value 1.5e-9 pins input}
library max_capacitance {
    sky130_fd_sc_hd__lpflow_isobufsrc_1/X      0.0824074e-12
    sky130_fd_sc_hd__lpflow_isobufsrc_8/X      0.420237e-12
    sky130_fd_sc_hd__lpflow_inputiso0p_1/X     0.169383e-12
    sky130_fd_sc_hd__lpflow_inputiso1n_1/X     0.169383e-12
    sky130_fd_sc_hd__lpflow_clkbufkapwr_2/X    0.281992e-12
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4/Y    0.784617e-12
    sky130_fd_sc_hd__lpflow_inputisolatch_1/Q  0.162058e-12
}

# --- the test cases' constraints (tests/cases/NAME.sdc and NAME.spec) -------
# times in ns and capacitance in pF, as the SDC states them
case latch_path {
    clock_port       clk_sb
    clock_name       clk_sb
    period           10.0
    waveform         {0.0 5.0}
    propagated       1
    clock_transition {rise 0.15 fall 0.3}
    input_ports      {a iso_sb}
    input_delay      1.0
    input_transition 0.2
    output_port      q
    load             0.005
    derate           {cell_delay 1.0 cell_check 1.0 net_delay 1.0}
}

# the monitor's circuits (tests/cases/paths.spec; report_monitor): the
# ring, and each timed path's SDC, ends, wiring capacitance per net and
# loads on ports
case paths {
    verilog paths.v
    ring {cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 stages 15 wire_load 0.002}
    paths {
        iso_path {sdc iso_path.sdc input a end x input_transition 0.075 input_delay 0.0
            wire_load {n1 0.002 n2 0.002 n3 0.002 n4 0.002} load {x 0.020}}
        clk_path {sdc clk_path.sdc input clk end u_latch/SLEEP_B input_transition 0.075 input_delay 0.0
            wire_load {c1 0.002 c2 0.002 c3 0.002 c4 0.002 sb 0.002} load {q 0.005}}
    }
    derate {cell_delay 1.0 cell_check 1.0 net_delay 1.0}
}

# --- the CI budget ---------------------------------------------------------
# .ci/run on a clean clone pinned to 2 cores of a host of the usual speed,
# the CI sample inside it: at most minutes for what CI holds today, the
# rest of CI's hour left for what comes (shares); the CI sample's
# core-seconds at most core_share of those at lib/ tree core_before,
# measured side by side in one run on one machine
budget ci {minutes 25 cores 2 hour 60 sample tests/cases/ci_sample.tcl
    core_share 0.35 core_before eeafaaa763bdc389f4539d42897b477241ab8d89 unmet "CI budget"}
# the hour's shares, minutes of .ci/run on 2 cores of a host of the usual
# speed: what CI holds today and each part of the mission still to land,
# which adds its row as it lands; their sum at most the hour (a host 2.3
# times slower per core, the slowest seen, takes today's share to 57.5)
budget shares {today 25 monitor 5 diff_run 5 reduced_vdd 5 corners 12 power 5 spef_sdf 2 slurm 1}

# the full sweep (tests/cases/lpflow_full.tcl, every 5 C from -40 to 150 C),
# cold, on cores: characterize and write_liberty at most
# characterize_minutes, verify in full at most verify_minutes
budget full {characterize_minutes 15 verify_minutes 30 cores 8 job tests/cases/lpflow_full.tcl
    unmet "full sweep budget"}

# --- the interpolation audit (report_interpolation) --------------------------
# A report, not a pass mark.  corners: the temperatures (C) the prediction
# is a line through, the kit's tt corners; error = (predicted - direct) /
# max(|direct|, floor), floor (s) for delays and transitions (the unseen
# figure's), constraint_floor (s) for setup, hold and pulse width (the
# constraint margin's); worst: how many points each worst list names;
# the figure of "Optimizing Temperature Guardbands" (section V(c), Fig. 7)
# set beside the run's: its error at paper_temp interpolated from
# paper_corners, paper_least to paper_greatest; the report's acceptance: a
# library at planted_temp that is the exact interpolation of the corners'
# shows zero error there, and one entry of it planted_bump above (below)
# that is named first among the under- (over-) guardbanding points.
audit interpolation {corners {25 100} floor 2e-12 constraint_floor 5e-12 worst 10
    paper_temp 65 paper_corners {25 125} paper_least -0.06 paper_greatest 0.10
    planted_temp 60 planted_bump 0.08 state built
    use {floor lithe_verify::gates::interp_floor constraint_floor lithe_verify::gates::interp_constraint_floor
        worst lithe_verify::gates::interp_worst paper_temp {{lithe_verify::gates::interp_paper key temp}}
        paper_least {{lithe_verify::gates::interp_paper key least}} paper_greatest {{lithe_verify::gates::interp_paper key greatest}}}}

# --- the monitor against the paths (report_monitor) --------------------------
# The growth of the ring's period and of each path's delay from growth_from
# to every temperature of the run up to growth_to (C): (value(T) -
# value(growth_from)) / value(growth_from), the ring's against each path's
# and edge's: where the ring under-predicts a path's growth the guardband
# it sets is too small, where it over-predicts too large.
audit monitor {growth_from 50 growth_to 150 state built
    use {growth_from lithe_verify::gates::monitor_from growth_to lithe_verify::gates::monitor_to}}

# --- regression watch (diff_run) ---------------------------------------------
# Two runs compared entry by entry: an entry has moved when |B - A| >
# max(tolerance x |A|, floor).  tolerance: the run-to-run spread of an
# identical deck, zero (ngspice in batch mode on one thread gives the same
# output for the same deck: measured by tests/diff_run.test); floor (s)
# the verifier's for table entries (figure entry), cap_floor (F) its for
# pin capacitance (figure pin_cap).  The two zeros are held to the code by
# tests/diff_run.test (a zero moved by 0.1% stays a zero).
audit diff_run {tolerance 0 floor 1e-14 cap_floor 0 state built
    use {floor lithe_verify::gates::diff_floor}}

# --- parts of the specification not built yet ------------------------------
# Each has its row in tests/unmet.tsv, starting with unmet.
part full_sweep {state built unmet "full sweep"}
part interpolation_audit {state built unmet "interpolation audit"}
part monitor_path {state built unmet "monitor versus path"}
part spef_sdf {state unbuilt unmet "SPEF and SDF"}
part diff_run {state built unmet "diff_run: the command"}
part diff_run_rerun {state built unmet "diff_run: an unchanged rerun"}
part diff_run_models {state built unmet "diff_run: a model revision"}
part diff_run_options {state built unmet "diff_run: simulator options"}
part diff_run_corner {state unbuilt unmet "diff_run: a corner"}
part diff_run_temp {state built unmet "diff_run: a deck at the wrong temperature"}
part diff_run_edges {state built unmet "diff_run: tolerance edges"}
part corners {state unbuilt unmet "ss and ff corners"}
part inversion {state unbuilt unmet "temperature inversion"}
part guardband {state unbuilt unmet "guardband table"}
part leakage {state unbuilt unmet "leakage power"}
part internal_power {state unbuilt unmet "internal power"}
part slurm {state unbuilt unmet "Slurm engine"}
part metastability {state unbuilt unmet "metastability"}
part fault_length {state unbuilt unmet "planted fault: one transistor's length doubled"}
part rc_main {state unbuilt unmet "the main job on the rc netlist"}
