# gm3_core layout: what is drawn and what it gave

![gm3_core layout](plots/gm3_core.png)

`make layout` runs layout/gm3_core.py (klayout.db on IHP's SG13_dev PCells)
and writes build/gds/gm3_core.gds; `signoff run signoff/gm3_core.toml` checks
it. The plot above is the GDS rendered by KLayout with the kit's layer
properties (cap bank at the top, rppd pair, array below), written by
`make layout-plot` (tools/layout_plot.py) from the drawing with C2's sides
balanced (doc/failures.md, entry 42); the slot in the Metal5 plane is too
narrow to see at this scale.

## Drawing

- Array: per side 127 rows, one unit a row (NSW W0.3/L0.13, NA and NB
  W0.15/L10 in series, P W0.6/L10, PSW W0.3/L0.13), pitch 1.2 um. The n side
  is the mirror image of the p side about the shared en tracks. NA, NB and P
  of all rows of a side share one gate poly slab (the input).
- Common centroid by bit, in one dimension: the middle row is bit 0; rows
  63 - j and 63 + j are bit 6 - (trailing zeros of j), so every bit's
  centroid is the middle row. One dummy row at each end, every terminal on its
  rail (netgen drops it as a shorted dummy).
- Each bit's switch node, stack node and PMOS source node is one net per side
  (a Metal2 track per bit), so each bit matches the schematic's one instance
  with m = units.
- Ties: one p-tap ring around both sides' NMOS with a p-tap column down the
  middle (LU.b: no NMOS more than 20 um from a tie), an n-tap ring in each
  side's n-well.
- C2: per side NCAP cap_cmim of CAP_W (parameters at the top of the script,
  today 4 of 47.6 um) in a 2 x NCAP common-centroid bank, bottom plates on
  one Metal5 plane tied to vss, top plates on TopMetal1 to the rppd
  (RPPD_W x RPPD_L, today 1 x 11.5 um, about 3.0 kohm), whose other end is on the out line.
  Checked also with NCAP 6 and 2 (DRC clean; LVS then differs from today's
  schematic in sizes only).
- C2's two sides carry equal wire capacitance: the p side's top-plate
  corridor runs between the rows, over the vss plane, and the n side's
  corridors run outside the bank, so the plane has a slot SLOT_H = 3.5 um
  tall under the p corridor (2 um wide), its halves joined at the left end.
  Magic then gives r2p 82.420 fF and r2n 82.408 fF of wire capacitance
  (without the slot 100.467 and 82.903 fF, r2p to vss 73.7 fF against
  56.1 fF); every other p/n pair of nets in the core was already equal.
  SLOT_H was set by extraction at NCAP 4 (3.0 um left +3.7 fF on r2p,
  4.6 um -5.9 fF); another NCAP needs it set again. The 17.6 fF difference
  (0.07% of C2) stopped the startup bench (doc/failures.md, entry 42).

## Runs (typ corner unless named; machine shared with other runs)

The core was first drawn with the first cut's C2 (four 31.9 um cap_cmim and
an rppd W0.5/L36.8 a side), and the runs in the table below are of that
drawing. After the Q fix (doc/failures.md, entries 16-18) the script's size
parameters were set to today's schematic (four 47.6 um cap_cmim, rppd
W1/L11.5): `signoff run signoff/gm3_core.toml --only drc,lvs` passed on it
(DRC 0 errors, LVS matched; area 61,039 um2), and the plot above is of it.
On today's drawing, extracted, with no mismatch (`signoff sim
signoff/gm3_core.toml f0_step --corner typ --samples 0`): f0 301.2 kHz at
code 40, 508.2 at 72 (the same when repeated), 811.3 at 127 (ratio 2.69);
largest step 2.29%, smallest 0.62%. CI's `signoff run
signoff/gm3_core.toml` runs the 30 seeds.

| what | figure | run |
|---|---|---|
| KLayout DRC, kit deck, 1 thread | 0 errors, 11-18 s alone (247 s beside 2 simulations) | `signoff run signoff/gm3_core.toml --only drc` |
| netgen LVS | matched, 2-3 s | `signoff run signoff/gm3_core.toml --only lvs` |
| Magic extraction, capacitance only | 2 s; 1,290 MOS, 555 wire capacitors | `signoff extract signoff/gm3_core.toml gm3_core` |
| f0_step, extracted, 30 seeds | max_step_pct 2.308 to 2.385, min_step_pct 0.638 to 0.665 (limits 3 and 0) | `signoff run signoff/gm3_core.toml` (spec, 3120 s wall on 2 cores) |
| f0_step, extracted, f0 over the 30 seeds | code 40: 285.0-300.4 kHz; 72: 487.2-514.4 kHz; 127: 795.1-841.5 kHz; code 72 repeated equals the first | same run |
| f0_step CPU a seed, extracted | 220 s (hand run of signoff's deck, seed 1); 65-68 s since the deck's nodesets on IREF and the rail's inner nodes (doc/failures.md, entry 32; samples 0, 1, 2 at typ, same figures to 3 digits); plan: 10 s | `ngspice -b run.sp` in build/signoff/gm3_core/spec/f0_step/typ_sample_1 |
| f0_step, schematic core in the same deck, seed 1 | f0(72) 515.9 kHz against 508.4 kHz extracted | same deck with spice/gm3_core.spice in place of the extracted core |

Where the extracted f0_step's time goes (3 codes, rusage): each code's
operating point takes about 260 Newton iterations (plain Newton fails, then
dynamic gmin stepping) at 2.4 s, the AC sweep 0.8 s; the same deck with the
schematic core takes 0.28 s an operating point. KLU cut the 3-code run from
19.6 s to 13.8 s. Merging each bit's parallel units of the extracted netlist
into one instance with m = units (Magic's capacitance kept) gave 29 s a seed,
but one mismatch draw a bit again (min_step_pct 0.02 at seed 1 against 0.66
unit by unit).

## Planted fault

tests/faults/layout_unit_wrong_bit.patch puts the switch gates of one unit of
bit 3 (row 71, both sides) on bit 2's en track. LVS refuses it (extra NMOS
on c2, unmatched stack nets). f0_step on the faulted, extracted core: at typ
without mismatch max_step_pct 8.35 and min_step_pct -4.18 (`signoff sim
signoff/gm3_core.toml f0_step --corner typ --samples 0` on a patched copy);
with mismatch, the 20 seeds that ran before the fault's run timed out gave
max_step_pct 8.15 to 8.49 and min_step_pct -4.36 to -4.00.

With the faster deck the layout fault's f0_step entry is in
signoff/gm3_core.toml: on a patched copy, extracted, no mismatch, max_step_pct
8.22 and min_step_pct -4.14 (`signoff sim signoff/gm3_core.toml f0_step
--corner typ --samples 0`, 61 CPU-s).

The whole `signoff run signoff/gm3_core.toml -j 2` (112 min wall, 155 CPU-min)
passed lock, DRC, LVS, pex and spec, and caught the fault by LVS; the f0_step
fault entry stopped at signoff's 60-minute limit for a fault's run (30 seeds
on one core at about 220 s each), so `patience = 3` is now set in
signoff/gm3_core.toml; that setting has not been run yet.

## The whole circuit's view: the extraction grouped by 8

Since this change the gm3_core cell of signoff/wigtrim.toml carries the
drawn layout (layout, parasitics "c", extracted), so every whole-circuit
bench (f0_step, filter_ac, node_cap, startup, the tester, the model bench)
simulates the drawn core's extraction, grouped by 8, in place of
spice/gm3_core.spice. signoff/gm3_core.toml still judges Magic's unmerged
extraction alone.

`make extract` (not part of `make test`: no check reads the grouped netlist
while wigtrim.toml's gm3_core cell is schematic) runs `signoff extract
signoff/gm3_core.toml gm3_core` (build/extracted/gm3_core.spice: 1,290 MOS,
555 wire capacitors, 3,555 fF) and `tools/merge_extracted.py --max-units 8`,
which writes build/extracted/gm3_core_g8.spice. Each bit's switch, stack and
PMOS source nodes are one net a side in the drawing, so a bit's units are
exact parallels; they are merged into groups of at most 8 units an instance,
as equal as possible: 186 instances (150 of m = 8, the smaller bits and the
dummies below), with the area and perimeter means and every wire capacitor,
MIM and rppd kept. Electrically it is the unmerged netlist; in mismatch,
the kit draws one width error an instance, unscaled by m (doc/failures.md,
entries 6 and 35), so the 64-unit bit draws 8 times and the 63 units below
it 10 times: the 63 -> 64 step's width-error spread is about 2.8 times the
drawn core's (one draw a unit), against 6.6 times with one instance a bit
(the schematic's form and the first merge, 76 instances).

Runs on that view (typ; "extracted, grouped 8"; CPU-s is user plus system
time of the whole `signoff sim` command, on a machine shared with other
runs):

| what | figure | run |
|---|---|---|
| f0_step, 30 seeds | max_step_pct 2.2488 to 2.3427 (worst sample 14, at the 47 -> 48 step), min_step_pct 0.4766 to 0.6211 (worst sample 29, at 111 -> 112): both rows met (limits 3 and 0); the 63 -> 64 step 0.89 to 1.95%; f0 at code 72 495.5 to 520.0 kHz | `signoff sim signoff/wigtrim.toml f0_step --corner typ --samples 30 -j 3` |
| f0_step CPU a seed | 9.9 s (297 CPU-s for 30 seeds, 104 s wall on 3 cores) | same run |
| f0_step, no mismatch | 508.17 kHz at code 72, max step 2.2858%, min 0.6204%: Magic's unmerged figures; 11.2 CPU-s | `signoff sim signoff/wigtrim.toml f0_step --corner typ --samples 0` |
| filter_ac | f0 501.84 kHz at code 72 (schematic 508.26), code for 500 kHz 71.947 (70.936), Q 2.8205 (2.7999), q_over_g 0.9995 (0.9935), HD3 -81.7 dBc (-81.6); 87 CPU-s against 64 for the schematic in the same batch (55 in an earlier run) | `signoff sim signoff/wigtrim.toml filter_ac --corner typ`, and with `--schematic` |
| node_cap | C1 24.697 pF, C2 24.582 pF (schematic 24.255 and 24.305), gm3 74.670 uS (74.667); 27 CPU-s (schematic 51, run alone afterwards) | `signoff sim signoff/wigtrim.toml node_cap --corner typ`, and with `--schematic` |

The figures of this table are of the core before C2's two sides were
balanced (r2p had 17.6 fF more wiring, entry 42 of doc/failures.md); they
were not run again.

Magic gives each V1 net about 0.48 pF of wiring inside the core, which
lowers f0 at code 72 by 1.3% against the schematic; the trim takes it up
(about one code at typ). The top's netlist holds about 780 MOS instances
against the schematic's 664 (1,884 unmerged). Not run on this view: the
tester (the whole-circuit trim), the other corners, and the whole `signoff
run`.

Before the grouping, the first merge (one instance a bit, m = units, 76
instances) gave the same figures without mismatch (filter_ac 61 CPU-s,
unmerged 246), but over 30 seeds at typ missed both f0_step rows
(max_step_pct 3.034 at sample 19, min_step_pct -0.125 at sample 26, both at
the 63 -> 64 step; doc/failures.md, entry 35).
