Row template
============

Every nelvet cell sits on the ``nelvet7t`` site, 0.46 um wide and 2.38 um high, with
``CLASS CORE`` and ``SYMMETRY Y`` (``lef/nelvet__site.lef``). A cell is a whole number of
sites wide, and rows are flipped in the usual way, so neighbouring rows share a rail.
All numbers below are set once in ``layout/template.py``, which also names the rule of
the kit's decks that each one comes from.

Rails and tracks
----------------

VGND runs along y = 0 and VPWR along y = 2.38, each on met1 0.48 um wide and centred on
the cell edge, with a 0.17 um li1 rail under it and an mcon on every li1 column.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - pitch (um)
     - offset (um)
   * - li1, met2
     - vertical
     - 0.46
     - 0.23
   * - met1
     - horizontal
     - 0.34
     - 0.17
   * - met3
     - horizontal
     - 0.68
     - 0.34
   * - met4
     - vertical
     - 0.92
     - 0.46
   * - met5
     - horizontal
     - 3.40
     - 1.70

met1 tracks 0 and 6 lie under the rails, so tracks 1 to 5 (y = 0.51 to 1.87) are free
for signals. Pins are li1 squares of 0.17 um centred on an li1 column and on one of
met1 tracks 1 to 5. The generators refuse a pin off that grid.

Wells and implants
------------------

The edges are the same in every cell, so any two cells abut in every flip.

.. list-table::
   :header-rows: 1

   * - edge
     - y (um)
     - set by
   * - n diffusion, lowest
     - 0.235
     - margin to the VGND rail
   * - n diffusion, highest
     - 0.77
     - difftap.9, 0.34 um to the nwell
   * - nwell, lower edge
     - 1.11
     - chosen so that both diffusion zones meet the plan's budget
   * - nsdm, upper edge
     - 1.11
     - leaves nsd.5a (0.125 um) over the highest n diffusion
   * - psdm, lower edge
     - 1.24
     - one implant width (nsd.1, 0.38 um) above the tap cell's psdm
   * - p diffusion, lowest
     - 1.365
     - psd.5a, 0.125 um inside the psdm
   * - p diffusion, highest
     - 2.145
     - margin to the VPWR rail

The nwell runs from its lower edge to 0.19 um past the VPWR edge and 0.19 um past each
side, so the wells of abutting and flipped cells merge. nsdm runs from 0.19 um below
VGND to its edge and psdm from its edge to 0.19 um above VPWR, both to the cell's side
edges. lvtn, which makes every n device an nfet_01v8_lvt, covers the same band as
nsdm up to the nwell edge. areaid.standardc (81/4) covers each cell.

This leaves 0.535 um for n diffusion and 0.78 um for p diffusion, 1.315 um for one n
and one p finger together, which confirms the plan's first budget of 1.31 um. The gap
of 0.595 um between the zones holds the poly contacts, which need licon.14 (0.19 um)
to n diffusion and licon.9 with psd.5a (0.235 um) to p diffusion.

A cell keeps every shape clear of its side edges by half of that layer's spacing rule
(diffusion 0.14 um, poly 0.11 um, li1 0.09 um, met1 0.07 um), so two cells side by
side meet each spacing rule between them. Only the rails, wells and implants run to
the edge.

Taps
----

Logic cells have no taps. TAP (``nelvet__tap_1``, one site) holds a p tap to VGND and
an n tap to VPWR, each 0.17 um wide and 0.42 um long, which meets the tap area rule
(nsd.10b and psd.10b, 0.0701 um2) and licon.7 (0.12 um of tap beyond the contact). Over
its taps the implants swap, but within 0.19 um of each rail TAP carries the same
implant as the logic cells, and its own implant edges stay 0.38 um (nsd.1) from the
logic cells' edges. That way no nsdm or psdm corner of a tap meets the same layer of
a neighbour diagonally, in any flip.

The block flow places TAP so that no cell is more than 15 um from a tap of the same
well, the latch-up distance that sign-off holds for SKY130.
