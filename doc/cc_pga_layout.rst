CC-PGA layout
=============

The CC-PGA core is drawn by one KLayout script, ``layout/cc_pga.py``, which
places the kit's SG13_dev PCells one at a time and draws every wire as a
rectangle. ``make layout`` writes ``build/layout/cc_pga.gds`` and
``make picture`` redraws ``doc/cc_pga_layout.png``. The cell is 83.9 um wide
and 76.0 um tall (6382 um²).

.. image:: cc_pga_layout.png
   :width: 100%

Floorplan
---------

The capacitor array sits at the top left. A lane 5 um wider than the other
gaps runs down the middle of the array, and the Cfb unit sits against it in
the centre row. Its lead leaves up the lane on TopMetal1 over a Metal5
shield on vss, and the vx trunk leaves down the lane on Metal5 between two
vss lines, so vpga never crosses the summing node. To the right of the
array a corridor of Metal5 risers brings grp, vpga, mb, cl_top and vss down
past CC (top) and CL (bottom).

Below are the transistors. The pFET row holds the mirror, the second stage,
MPR1 and the switch and logic pFETs in one n-well with its tie along the
top. The nFET row holds the input quad, the switches and logic, the tail
and output sinks and, in a well island at its right end, MPR2 and MCLP. Between the rows runs a
channel of Metal4 tracks, one per net, which the nFETs reach on Metal3 and
the pFETs on Metal5. The trunk passes through both rows. Left of it sit
only the input quad and the mirror, so no track of a switching net crosses
vx. MRST, MDUM and MPR1 have no vx track and are strapped to the trunk on
Metal4.

Capacitor array
---------------

The array is 10 columns by 11 rows of 1.6 x 1.6 um units at a pitch of
3.6 x 4.0 um, with the lane between columns 3 and 4. The outer ring holds
38 dummies whose plates are all on vss, so LVS drops them as shorted. In
the map below, ``I`` is a Cin unit, ``F`` the Cfb unit, ``G`` a unit of the
7-unit group and ``D`` a dummy. Row 9 is at the top.

::

   row 9    D D D D D     D D D D D
   row 8    D I I I I     I I I I D
   row 7    D I I I I     I I I I D
   row 6    D I I I I  ^  I I I I D
   row 5    D I I I I  ^  I I I I D
   row 4    D G G G F  ^  G G G G D
   row 3    D I I I I  v  I I I I D
   row 2    D I I I I  v  I I I I D
   row 1    D I I I I  v  I I I I D
   row 0    D I I I I  v  I I I I D
   row -1   D D D D D  v  D D D D D

The arrows mark the Cfb lead (up) and the vx trunk (down). Cin has 32
units on each side of the lane, and the Cfb unit with the group fills the
centre row, so both share the array's centroid.

As the schematic asks, every unit has its top plate (PLUS) on vsf, vpga or
grp and its bottom plate (MINUS, Metal5) on vx. The top plates of a row are
joined by a TopMetal1 strip on each side of the lane. vsf collects the Cin
strips through TopMetal2 half-spines over columns 0 to 1 and 6 to 7 and a
TopMetal2 ring open to the right. grp joins its two strips on TopMetal2
along row 4, over the Cfb unit, and leaves into the corridor. The bottom
plates are bridged up each column and along row 0. The vsf port is on
Metal4 at the left edge of the array.

The planted fault ``tests/faults/cmim_plates_swapped.patch`` turns the Cin
unit in row 0, column 3 upside down. LVS finds one cap_cmim bottom plate too
many on vsf and one top plate too many on vx.

Results
-------

From ``signoff run signoff/cc_pga.toml -v`` on 2026-12-20 at 20:10 UTC,
with Cc at 8 x 8 um, which passed. The loop figures come from the extracted
layout. The schematic column repeats the loop bench on
``build/cc_pga.spice`` without wire loads
(``signoff sim signoff/cc_pga.toml loop_pga --schematic``, same day).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation of the kit's rules
   * - lvs
     - 102 devices and 10 ports match
   * - pex
     - 271.8 fF of wiring
   * - faults
     - cmim_plates_swapped caught by lvs

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, extracted
     - Phase margin, schematic
     - High-range gain, extracted
   * - tt
     - 68.0 deg
     - 70.8 deg
     - 35.65 dB
   * - ss_cold
     - 69.7 deg
     - 72.6 deg
     - 35.69 dB
   * - ss_hot
     - 69.5 deg
     - 72.4 deg
     - 35.67 dB
   * - ff_hot
     - 66.0 deg
     - 68.6 deg
     - 35.61 dB

The wide range sets the margin at every corner. The high range keeps 87
deg. The first layout had Cc at 6.5 x 6.5 um and kept 51 to 55 deg here,
but the channel's CC-PGA rang for the whole reset (design failure note
"CC-PGA rings in reset after extraction").

What extraction adds
--------------------

The summing node carries 46 fF of wiring, far above the 3 fF that the
schematic once assumed. About 24 fF go to vss, mostly the fringe of the 72
Metal5 bottom plates to the substrate and to the dummy ring. The other
19 fF go to vsf through the edges of the top-plate strips, and so add to
Cin. The Cfb unit and its lead put 0.52 fF of wiring between vpga and vx,
against about 0.30 fF for each Cin unit, which lowers the high-range gain
from 36.1 dB to about 35.7 dB.

n1 carries 16 fF and vpga 49 fF. The loop margin is most sensitive to n1,
whose track runs the length of the channel from M2U to the second stage.
rst_b coupled 0.07 fF onto vx in this layout, which added to the dummy's
charge at reset release.

Reset switch
------------

On the extracted netlist the output stepped by 38 to 111 mV when the reset
switch opened, so the switch and its dummy were trimmed again there (design
failure note "False OFF event after a reset"). MRST is now 0.3/0.93 um and
MDUM 0.3/0.6 um. The switch lengths must be a multiple of 0.01 um, because
a 0.925 um gate left the 5 nm grid and failed DRC. MRST now sits next to the
vx trunk with MDUM beyond it, which brings rst_b's coupling onto vx down to
0.04 fF (rst_sw's is 0.07 fF). The rst_sw track moved to the bottom of the
channel, away from vpga (1.05 fF instead of 2.45 fF), the prm track moved
beyond vdd, away from rst_b, and MGRP now sits between MGOP and MIRDP. The
step is now -6.0 to +0.5 mV at the four corners (``pga_reset``, and -5.1
to +0.8 mV in the channel, from the same note). The
dummy's vx straps now cross the switch, so the wiring between vpga and vx
grew from 0.52 to 0.72 fF, which lowers the high-range gain by about 0.2 dB.
The loop figures above come from the layout before this change, and the
CC-PGA configuration of the CI run gives the current ones.
