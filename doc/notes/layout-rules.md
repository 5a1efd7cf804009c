# Layout rule measurements

Besides the kit's DRC deck, we measure two of the kit's layout rules with a script of our own,
layout/rules.py, built on region operations of the klayout Python module. `make rules` runs it
on build/gds/core.gds. It reads the top cell with all levels of hierarchy flattened and prints
one line for each rule, with the worst figure against its limit and where it was found, then a
last line of `pass` or `fail` with the rules that failed. A rule with nothing to measure says
`not applicable` and why. On a small layout with one tie, one N+ strip and a wide line on
Metal1 and on Metal2 it prints:

```
lu_b_um = 12.000 (limit 20) at 12.999, 0.500
space_metal1_wide_um = 0.310 (limit 0.22) at 5.000, 6.155
space_metal1_wide10_um not applicable: no Metal1 line wider than 10 um (limit 0.6)
space_metal2_wide_um = 0.260 (limit 0.24) at 5.000, 9.130
...
space_topmetal2_wide_um not applicable: no TopMetal2 shapes (limit 5)
pass
```

| Exit code | Meaning |
|---|---|
| 0 | Every rule is met or not applicable |
| 1 | At least one rule is violated |
| 2 | The layout cannot be measured: the file is missing or unreadable, it has no top cell (or several and no `--cell`), or its top cell has no shapes on Activ or on any of the metals |

## Layers

The layer numbers come from the kit's layer table for KLayout, and the derived layers follow
the definitions of the kit's DRC deck.

| Layer | GDS | Used for |
|---|---|---|
| Activ | 1/0 | N+ areas and ties |
| Cont | 6/0 | A tie counts only with a contact on it |
| nSD.block | 7/21 | Activ under it is not N+ |
| pSD | 14/0 | P+ Activ |
| IND | 27/0 | TopMetal2 under it is left out, as in the kit's deck |
| NWell | 31/0 | N+ and ties inside it are left out |
| Metal1 to Metal5 | 8/0, 10/0, 30/0, 50/0, 67/0 | Wide-line spacing |
| TopMetal2 | 134/0 | Wide-line spacing |

## Latch-up tie distance (LU.b)

Every part of an N+ area outside the n-well must lie within 20 um of a substrate tie. An N+
area is Activ that is covered neither by pSD nor by nSD.block and lies outside NWell. A tie is
Activ under pSD outside NWell that overlaps at least one Cont.

We grow the ties by a disk of radius r and look for the smallest r at which the grown ties cover
all N+, by bisection down to one database unit. That r is the figure, so the far end of a long
N+ strip counts and not only its nearest edge. The disk is a polygon of 128 sides drawn inside
the circle, so along the axes the figure is exact and off the axes it can read up to 0.03% high
(6 nm at 20 um), never low. A layout with N+ but no contacted tie fails outright.

Note that the kit's own check is looser in two ways: it flags only N+ shapes that do not touch
the grown tie anywhere, and it accepts a tie without a contact.

## Spacing beside a wide line

| Figure | Layer | Line wider than | Parallel run above | Minimum space |
|---|---|---|---|---|
| space_metal1_wide_um | Metal1 | 0.3 um | 1 um | 0.22 um |
| space_metalN_wide_um | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| space_metalN_wide10_um | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| space_topmetal2_wide_um | TopMetal2 | 5 um | 50 um | 5 um |

The wide part of a metal is found by shrinking the metal by half the width threshold and growing
it back, which keeps exactly the parts wider than the threshold. A separation check between the
whole metal and its wide part, with the projection metric, then gives the spaces that face a
wide part, and those with a parallel run at or below the threshold are dropped. The figure is
the smallest space left. The search reaches to twice the limit, so a wide line with no close
neighbour prints `> 0.440` on Metal1, for example, and passes. A space exactly at its limit
passes, and a line or run exactly at its threshold does not count as wide or long.

Shielding is switched off in the separation check. With it on, the metal edge that coincides
with the wide part hides a notch between the wide part and a narrow arm of the same polygon.
Without it a space can be counted across a shape that lies between, which can only make the
figure smaller than the true one.

A rule is not applicable when its layer has no shapes or no line wider than its threshold.

## What is not measured

- Every other rule of the kit, including the plain minimum width and space, the 45-degree rules
  and density. The kit's deck stays the check for those.
- For LU.b, the p-well block, DigiSub and isolated p-wells over nBuLay get no special treatment,
  and a tie's connection to ground through metal is not followed beyond its contact.
- The exact space beyond twice the limit.
- Text and labels, which carry no area.
