# gm3_core layout: what is drawn and what it gave

![gm3_core layout](plots/gm3_core.png)

`make layout` runs layout/gm3_core.py (klayout.db on IHP's SG13_dev PCells)
and writes build/gds/gm3_core.gds; `signoff run signoff/gm3_core.toml` checks
it. The plot above is the GDS rendered by KLayout with the kit's layer
properties (cap bank at the top, rppd pair, array below).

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

## Merged extraction for the whole circuit (not yet in use)

`make extract` runs `signoff extract signoff/gm3_core.toml gm3_core` and
tools/merge_extracted.py, which writes build/extracted/gm3_core_merged.spice:
Magic's 1,290 MOS become 76 instances, because each bit's switch, stack and
PMOS source nodes are one net a side in the drawing, so a bit's units are
exact parallels (70 instances of m = 1 to 64, and six of dummies); the 555
wire capacitors (3,555 fF) and the MIM and rppd devices are kept. With it as
wigtrim.toml's gm3_core cell (layout, parasitics "c", extracted), at typ,
signoff's LVS matched it, and: f0_step without mismatch gave Magic's
unmerged figures (508.17 kHz at code 72, steps 2.286 and 0.620%; schematic
511.86 kHz, 2.285, 0.623), 10.3-10.6 CPU-s of ngspice a seed against
9.6-9.9 on the schematic and 65-68 unmerged (all with the deck before
entry 36 of doc/failures.md; 36-42 unmerged since); filter_ac gave f0 501.84 kHz
at code 72 (schematic 508.26), code 71.95 for 500 kHz (70.94), Q 2.821
(2.800) in 61 CPU-s (schematic 55, unmerged 246 with the same figures);
node_cap gave C1 24.697 pF and C2 24.582 pF (schematic 24.255 and 24.305;
Magic gives each V1 net 0.48 pF of wiring inside the core). The
top's netlist (node_cap's, the tester's cells) holds 670 MOS instances
against 664 (1,884 unmerged). The tester was not run. Over 30 seeds at typ
f0_step missed both rows on the merged netlist (doc/failures.md, entry 35),
so the layout key is not on wigtrim.toml (signoff/pending).
