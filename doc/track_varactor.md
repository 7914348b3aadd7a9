# Track varactor and track integrator

The track varactor sits at the centre of the line (node 8) and lets the controller move the line
slowly while vctrl stays inside its window. Its five pieces are pairs of lv NMOS devices, one on each
side of the line. A piece's gates reach `line_p` and `line_n` through MIM capacitors and are biased
from vtrack through rhigh, and its channel node is held up by source followers. Piece 0 has its
channel on a follower of vtrack alone, so it turns on near vtrack = Vth. Pieces 1 to 4 have their
channel on the higher of the vtrack follower and a follower of a ladder tap, so each turns on near
its tap less the follower's overdrive. Above its step a piece stays inverted with about 0.7 V across
its oxide, because the vtrack follower then holds its channel. The capacitance rises with vtrack, so
the line falls as vtrack rises, and the controller asserts track_dn when vctrl is high.

| Piece | Device | Coupling MIM | Channel floor | Role |
|---|---|---|---|---|
| 0 | 16.5/0.3 um, 4 fingers | 18.25 um square | none (VSS) | most of the move below the preset |
| 1 | 8.5/0.3 um | 16.1 um | tap1, 0.48 VDD | steps below the preset |
| 2 | 5/0.3 um | 12.3 um | tap2, 0.6 VDD | kept small, steps near the preset |
| 3 | 8.75/0.3 um | 16.3 um | tap3, 0.7 VDD | move above the preset |
| 4 | 12/0.3 um | 19.1 um | tap4, 0.8 VDD | move above the preset |

The integrator presets vtrack to 0.6 V (its vmid tap) and then moves it with equal up and down
currents on its hold capacitor, which the varactor's own gate capacitance joins.

## Sizing the varactor

The line must move at least 1.5% each way from vtrack 0.6 V to 0.2 V and to 1.0 V with vctrl at
0.6 V (row `track_span`). Two things make this harder than the total swing suggests. The steps move
with the corner: at slow (125 C) every step sits about 0.1 V lower than at tt and at fast somewhat
higher, so the move below the preset is shortest at fast and the move above it is shortest at
slow. And every piece that has stepped below 0.6 V is inverted at the preset, where the trim runs,
so its loss lowers the line's amplitude and raises the slow trim. In the kit's RF model
(`rfmode=1`) an inverted 0.3 um piece has a Q of only about 10 at 8 GHz, against about 120 without
the RF network, so the loss grows with the move almost one for one.

We sized the pieces with small decks of the cell alone: both line nodes at VDD with 8 GHz AC across
them, vtrack swept from 0.1 to 1.1 V, and the differential capacitance and conductance read at each
operating point. The first cut gave 9.4 fF below and 21.1 fF above the preset at tt for a move of
+0.73% and -1.44%, so one femtofarad moves the line by about 0.07% (0.078% at slow). A few
findings from these decks:

- Piece 2's step lies close to the preset at every corner, so it adds loss at the trim while it moves the
  line little either way. It was cut to 5 um and the area went to pieces 0, 1, 3 and 4.
- The gate resistors' own substrate capacitance loads the line. At 364 um of rhigh the cell read
  28 fF more than at 80 um, and 40 um (110 kohm) reads 4 fF less than 80 um at the same loss.
- More fingers raise the capacitance and lower the Q, and shorter pieces (0.13 or 0.2 um) gain Q
  but lose more of their swing to overlap capacitance, so the pieces stay at 0.3 um in 4 fingers.
- The channel decoupling had to grow from 24 fF to 0.22 pF. With the larger pieces the channel
  nodes crept down for many nanoseconds after the start and the line still drifted 0.5 MHz/ns at
  8 ns, which the settled check of a 9 ns track run refuses. With 0.22 pF every track run below
  settled, and the drift at tt read about 0.1 MHz/ns.

## Results

Track runs (`osc.track_run`, 9 ns from the operating point, vctrl at 0.6 V) on the schematic, one
ngspice run a point. The band and tail code are the controller's from the reworked line's blocks
runs at tt and slow. At fast, band 13 and code 5 were used, which sat near 8.00 GHz at vctrl 0.4 V in
the fast band-search trials. The leakage is the current out of vtrack's source at 1.0 V, where it is
largest.

| Corner | Band | Tail code | f at 0.2 V, GHz | f at 0.6 V, GHz | f at 1.0 V, GHz | Move to 0.2 V, % | Move to 1.0 V, % | track_span, % | Centre amplitude at 0.6 V, mV | Leakage, nA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 12 | 7.9860 | 7.8485 | 7.6863 | +1.75 | -2.07 | 1.75 | 348 | 0.49 |
| slow | 7 | 25 | 8.0224 | 7.8444 | 7.7101 | +2.27 | -1.71 | 1.71 | 368 | 0.30 |
| fast | 13 | 5 | 8.0044 | 7.8829 | 7.7041 | +1.54 | -2.27 | 1.54 | 368 | 0.91 |

The first cut read +0.73% and -1.44% at tt and +1.06% and -1.28% at slow. The cell decks give the
differential capacitance and conductance between the line nodes at 8 GHz:

| Corner | C at 0.2 / 0.6 / 1.0 V, fF | G at 0.6 V, mS | First cut: C at 0.6 V, G at 0.6 V |
|---|---|---|---|
| tt | 39.4 / 63.6 / 92.7 | 0.41 | 39.8 fF, 0.19 mS |
| slow | 39.5 / 69.7 / 90.6 | 0.49 | 43.6 fF, 0.23 mS |
| fast | 40.0 / 63.2 / 95.8 | 0.41 | not run |

At the preset the cell holds about 24 fF more than the first cut, so the line at 0.6 V sits about
1.8% lower at tt (7.8485 GHz in band 13, against 7.9912 GHz in the first cut's Kvco walk) and must
be solved again for its length.

The cost is loss at the preset, where the trim runs. At the same tail code the centre amplitude at
vtrack 0.6 V fell from 386 to 348 mV at tt and from 408 to 368 mV at slow (band 7, code 25). Trim
trials at slow, band 16, read 353.7 mV at code 27 with the comparator inputs 1.6 mV apart and amp_ok
low, and 368.6 mV at code 28 with 13.1 mV and amp_ok high, so the slow trim moves from code 25 to 28,
one past the 27 of `trim_headroom`. In the cell decks the conductance at the preset grows with the
move almost in proportion, because an inverted piece has a Q near 10. By that scaling a cell small
enough to keep the slow trim at 27 would move the line only about 1.4% below the preset at fast, so
this cell cannot meet both rows. Meeting both needs a piece with a better Q at 8 GHz or more tail
current at slow.

The leakage stays under 0.5 nA at slow (the tracking bench's hot corner) and at tt, and reaches
0.91 nA at fast and 1.0 V, where the thin gate oxide of the inverted pieces leaks most. That is about
a seventh of the integrator's current at fast, so it speeds the down slew near the top end by as much.

## Track integrator

The slew of vtrack must stay under 0.667 mV/us (row `track_rate`) and should be near 0.55 mV/us or
more, which the model's tracking run needed with the first-cut varactor. The varactor now adds about
4 pF to vtrack, so the hold capacitor went from four plates (10 pF) to three (7.5 pF), which keeps
the preset's settling as it was. The up and down currents went from 4.2 nA (24 units from 100 nA) to
5.6 nA (18 units).

Tracking bench (`signoff sim signoff/boomspine.toml tracking`) with the real varactor on vtrack:

| Figure | Row | tt | slow | fast |
|---|---|---|---|---|
| slew, faster of up and down, mV/us | `track_rate`, at most 0.667 | 0.475 | 0.390 | 0.603 |
| largest up and down current over 0.25 to 0.95 V, nA | | 5.66 and 5.68 | 5.28 and 5.13 | 6.45 and 6.47 |
| hold drift over 10 us, mV | `track_hold`, at most 3 | 0.09 | 0.02 | 0.16 |
| integrator's own current onto vtrack, nA | `track_leakage`, at most 0.5 | 0.006 | 0.127 | 0.012 |
| varactor's gate current at 0.95 V, nA | | 0.40 | 0.24 | 0.74 |
| preset, V | `track_preset`, 0.58 to 0.62 | 0.5942 | 0.5852 | 0.6057 |

The slew cannot sit near 0.6 mV/us at every corner. The currents follow the rppd sheet through
itrack and the hold is MIM, so the slew spreads by a factor of 1.55 from slow to fast, against the
1.21 between 0.55 and 0.667 mV/us. We set the current so that fast sits at 0.60 mV/us, under
`track_rate` with some margin, which leaves 0.48 mV/us at tt and 0.39 mV/us at slow. With the new
varactor's gain these still move the line faster than before: at tt 0.475 mV/us on about
340 MHz/V below the preset gives about 0.16 MHz/us, where the first cut gave about 0.1 MHz/us
against the model's drift of 0.16 MHz/us. The model's tracking run was not repeated on this cell.
A slew that holds over the corners would need a current that follows the MIM, for example a switched
capacitor on the reference clock, and the integrator has no clock input today.
