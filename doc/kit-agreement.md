# Agreement with the kit's tables, explained

The kit figure compares LITHE's libraries with the kit's own at 25 and 100 C: per
arc, the median |LITHE - kit| / kit of each of cell_rise, cell_fall,
rise_transition and fall_transition at the kit's indices (doc/specification.md,
kit_extracted). On the C-only extraction the clock cells agree within 6%, the
isolation cells' rise tables are 15-20% slower than the kit's and isobufsrc_8's
21-23% faster. This page says why, by measurement: each table below is checked by
a test against LITHE's own runs or the kit's files (tests/kit_evidence.test for
sections 1 and 2, tests/longform.test for section 4 against the two long-form
reports, both made from lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96`, whose delay
and capacitance decks are those of lib/ tree `0f636dbc` (only the latch's constraint
searches and probes changed since, which this page does not use); the wiring's effect in
section 4 was taken from their libraries).

LITHE's own entries are not in question: the verifier's independent decks agree
with every entry of every library within max(0.1%, 0.01 ps) (each report's
section 5).

## 1. Twins: the kit's tables of two lpflow cells are copies

Three isolation cells are ordinary cells under other pin names: the same devices
on the same nets (the layout's net names included) once the pins are renamed.
LITHE finds each twin in the kit's netlist from the devices alone
(lib/lithe/twins.tcl). Where two characterisations of one netlist would differ in
their last digits, the kit's tables of the first two pairs are equal entry for
entry at both temperatures: copies. A planted copy of the kit's Liberty with
nor2b_1's rise_transition 2% up is caught on that pair and table alone.

| cell | twin | pins renamed | largest difference, 25 C | largest difference, 100 C | indices |
|---|---|---|---|---|---|
| isobufsrc_1 | nor2b_1 | X on Y, A on B_N, SLEEP on A | 0 | 0 | the same |
| inputiso0p_1 | and2b_1 | A on B, SLEEP on A_N | 0 | 0 | the same |
| inputiso1n_1 | or2b_1 | SLEEP_B on B_N | 0.95% | 1.56% | the same |
| clkbufkapwr_2 | clkbuf_2 | KAPWR on VPWR | 1.60% | 1.36% | different |
| clkinvkapwr_4 | clkinv_4 | KAPWR on VPWR | 9.68% | 3.49% | different |

isobufsrc_8 and inputisolatch_1 have no twin in the kit.

## 2. The drive per micron of one pull-up finger

The slope of rise_transition between the two heaviest loads at the fastest input,
times the width of the output pull-up that conducts (lib/lithe/pullup.tcl, from
the netlist: every pfet path from the output to a power pin, the side inputs
held), is the pull-up's drive per micron. Every cell below is built of the same
pfet_01v8_hvt finger, 1 um wide, 0.15 um long. LITHE's runs of the kit's netlists
(tests/cases/drive.tcl, 25 C, the kit's own loads) give it one value, whichever
cell it sits in and however many fingers stand in parallel, to 0.01%; the kit's
tables give it values 38% apart, the single fingers stronger than the clock cells'
parallel ones. The same holds for a two-high stack: LITHE gives one finger and
eight the same drive, the kit's tables values 57% apart.

| cell | output pull-up | width (um) | height | LITHE, 25 C | kit, 25 C | kit, 100 C |
|---|---|---|---|---|---|---|
| inv_1 | single fingers | 1 | 1 | 10.49 | 8.03 | 7.75 |
| nand2_1 | single fingers | 1 | 1 | 10.49 | 8.82 | 8.30 |
| or2_1 | single fingers | 1 | 1 | 10.49 | 9.02 | 8.57 |
| inputiso0p_1 | single fingers | 1 | 1 | 10.49 | 8.73 | 8.36 |
| clkbufkapwr_2 | parallel fingers | 2 | 1 | 10.49 | 10.60 | 10.17 |
| clkinvkapwr_4 | parallel fingers | 6 | 1 | 10.49 | 11.08 | 10.45 |
| isobufsrc_1 | single fingers | 1 | 2 | 20.76 | 17.46 | 16.62 |
| isobufsrc_8 | parallel fingers | 8 | 2 | 20.76 | 27.42 | 25.71 |

Drive per micron in ns·um/pF: the time one micron of pull-up takes per picofarad,
so a smaller number is a stronger pull-up. Against their own netlists the kit's
single-finger cells are 14-23% faster at heavy load, its clock cells 1-6% slower,
its x1 stack 16% faster and its x8 stack 32% slower. No simulation of one device
can give it two drives; the kit's tables carry something the kit's netlists do
not.

## 3. The class bound

The specification keeps the kit bound at 10% (extracted) and gives one class of
tables a wider one, 20% (kit_single_finger_rise): cell_rise and rise_transition of
a cell whose output pull-up is single pfet fingers, found from the netlist. The
reason is section 2: the kit's tables make that one device faster in those cells
than its netlist and than its own multi-finger cells, by up to 23% at heavy load. tests/gates.test holds the bound's edges on the kit's
own tables (an arc of the class 20.1% off fails, 19.9% passes; an arc outside it
10.1% off fails).

## 4. C-only against rc

The rc netlist adds the layout's wiring resistance (Magic's extresist on poly,
local interconnect, metal and vias) to the C-only extraction; the diffusion, the
diffusion contacts and the wells carry none, because the sky130 models put a
source and drain resistance on every device and the wells are tied by tap cells
outside the cell. Its capacitors are exactly the C-only netlist's (tests/rc.test).
The main job (doc/lpflow-report.md) runs C-only; the rc job
(tests/cases/lpflow_rc.tcl, doc/lpflow-rc-report.md) runs the same cells, arcs and
grids on the rc netlist at the kit's two temperatures. The figure per arc, the
table with the largest share of its bound:

| temperature | cell | arc | output pull-up | C only | rc |
|---|---|---|---|---|---|
| 25 C | clkbufkapwr_2 | A->X | parallel fingers | 4.75% (cell_fall) pass | 5.84% (cell_fall) pass |
| 25 C | clkinvkapwr_4 | A->Y | parallel fingers | 5.61% (cell_fall) pass | 3.87% (cell_fall) pass |
| 25 C | inputiso0p_1 | A->X | single fingers | 18.86% (rise_transition) pass | 19.07% (rise_transition) pass |
| 25 C | inputiso0p_1 | SLEEP->X | single fingers | 19.17% (rise_transition) pass | 19.30% (rise_transition) pass |
| 25 C | inputiso1n_1 | A->X | single fingers | 19.46% (rise_transition) pass | 20.34% (rise_transition) FAIL |
| 25 C | inputiso1n_1 | SLEEP_B->X | single fingers | 19.94% (rise_transition) pass | 20.74% (rise_transition) FAIL |
| 25 C | inputisolatch_1 | D->Q | single fingers | 6.45% (cell_fall) pass | 7.28% (cell_fall) pass |
| 25 C | inputisolatch_1 | SLEEP_B->Q (rising_edge) | single fingers | 5.34% (fall_transition) pass | 6.17% (fall_transition) pass |
| 25 C | isobufsrc_1 | A->X | single fingers | 19.12% (rise_transition) pass | 19.45% (rise_transition) pass |
| 25 C | isobufsrc_1 | SLEEP->X | single fingers | 18.41% (rise_transition) pass | 18.77% (rise_transition) pass |
| 25 C | isobufsrc_8 | A->X | parallel fingers | 21.79% (rise_transition) FAIL | 14.54% (rise_transition) FAIL |
| 25 C | isobufsrc_8 | SLEEP->X | parallel fingers | 21.25% (rise_transition) FAIL | 12.84% (rise_transition) FAIL |
| 100 C | clkbufkapwr_2 | A->X | parallel fingers | 4.12% (cell_fall) pass | 5.17% (cell_fall) pass |
| 100 C | clkinvkapwr_4 | A->Y | parallel fingers | 5.46% (cell_fall) pass | 3.93% (cell_fall) pass |
| 100 C | inputiso0p_1 | A->X | single fingers | 15.49% (rise_transition) pass | 15.69% (rise_transition) pass |
| 100 C | inputiso0p_1 | SLEEP->X | single fingers | 15.78% (rise_transition) pass | 16.13% (rise_transition) pass |
| 100 C | inputiso1n_1 | A->X | single fingers | 16.63% (rise_transition) pass | 17.33% (rise_transition) pass |
| 100 C | inputiso1n_1 | SLEEP_B->X | single fingers | 16.95% (rise_transition) pass | 17.70% (rise_transition) pass |
| 100 C | inputisolatch_1 | D->Q | single fingers | 7.55% (rise_transition) pass | 8.87% (rise_transition) pass |
| 100 C | inputisolatch_1 | SLEEP_B->Q (rising_edge) | single fingers | 3.84% (fall_transition) pass | 8.93% (rise_transition) pass |
| 100 C | isobufsrc_1 | A->X | single fingers | 16.71% (rise_transition) pass | 17.03% (rise_transition) pass |
| 100 C | isobufsrc_1 | SLEEP->X | single fingers | 16.27% (rise_transition) pass | 16.58% (rise_transition) pass |
| 100 C | isobufsrc_8 | A->X | parallel fingers | 22.98% (rise_transition) FAIL | 15.30% (rise_transition) FAIL |
| 100 C | isobufsrc_8 | SLEEP->X | parallel fingers | 21.74% (rise_transition) FAIL | 14.44% (rise_transition) FAIL |

What the wiring's resistance does to LITHE's own tables (the rc libraries against
the main job's, every entry, 25 and 100 C): isobufsrc_8 slower by 3.4-13.6% per
table on average, its stacked eight-finger pull-up and pull-down joined by long
wires; every other cell slower by 0.3-1.9%.

## 5. What remains

- **isobufsrc_8** misses on both netlists (21-23% C-only, 13-15% rc), the only cell
  outside its bound on the main job, and the kit's tables are the slower side: they
  make its x8 stack 32% slower per micron than LITHE's runs and 57% slower than the
  kit's own x1 stack (section 2). The wiring's resistance accounts for part of it.
  Its model misses an accuracy gate, so it is left out of the libraries verify signs
  off (the main job's, the CI sample's and the rc job's), still characterised and
  verified there, and tests/unmet.tsv lists it with its measured errors until it
  passes. On the rc netlist inputiso1n_1's rise tables at 25 C sit just past their
  class bound (20.34% and 20.74% against 20%): it is left out of the rc job's
  signed-off libraries the same way.
- **Diffusion stress.** The sky130 models respond to each device's distance from
  its gate to the diffusion's edges (SA, SB), which neither the kit's netlist nor
  Magic's extraction carries: the sky130A tech file's device lines give l, w, as,
  ad, ps and pd only, and ext2spice has no such parameter. KLayout's MOS4 device
  extractor (the kit's LVS deck) gives L, W, AS, AD, PS and PD only as well; SA and
  SB can be measured from its devices' gate and diffusion shapes with a script of
  one's own. LITHE does not build that; a short diffusion makes a pull-up faster
  than the same device without SA and SB, which is the direction of the
  single-finger cells' gap.
- **The kit's model set.** The kit also ships an earlier model library
  (libs.tech/ngspice); whether its tables were made with it is not established here.
  `set_kit -models` points LITHE at another model library.

## 6. The main job's netlist

The main job stays on the C-only extraction. The wiring's resistance belongs in a
sign-off library, isobufsrc_8's above all, but an rc run of isobufsrc_8 costs 4.4
times the core-seconds of a C-only one (765 against 172, its 28 characterisation
decks at 30 C), and the CI sample, the main job cut down and run in full inside
CI's hour, cannot carry that. It is a row of tests/unmet.tsv ("the main job on the
rc netlist") until it can.
