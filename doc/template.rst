Row template
============

Every YOLT row cell is 3.33 um high and a whole number of ``yolt_site`` sites wide. A site is 0.48 um by 3.33 um and
is defined in ``lef/yolt_site.lef``. The numbers live in ``yolt/template.py`` as integer nanometres, and the shared
parts of a cell (rails, wells, implants and markers) are drawn by ``yolt/row.py``.

Rows and tracks
---------------

The row holds nine horizontal met1 tracks at a 0.37 um pitch, from 0.185 um. The vertical tracks for li1 and met2 run at
a 0.48 um pitch from 0.24 um, one in the middle of each site. Every signal pin is on li1 and covers an mcon-sized square
around at least one crossing of a vertical track and a met1 track, so the router can land on it without a jog. Where a
pin net also carries met1 inside the cell, that met1 is part of the pin.

Cells abut and flip as in the kit. VGND runs along the bottom edge and VPWR along the top, each on met1 and li1, so that
flipped rows share them. Wells and substrate have their own ports, VPB and VNB, and only ``yolt_tap_1`` ties them to the
rails.

Cell plan
---------

Each logic cell has one nfet strip along the bottom and one pfet strip along the top. Gates sit on the site edges, so a
poly column can serve an nfet and a pfet at once. Between the strips lie three rows for poly contacts and li1 links.
Rows 1 and 2 lie on met1 tracks, so that input pins placed there have their access point on the row.

.. list-table:: Template numbers
   :header-rows: 1

   * - item
     - value
     - set by
   * - cell height
     - 3.33 um
     - specification
   * - site width
     - 0.48 um
     - ours, one vertical track per site
   * - met1 track pitch
     - 0.37 um
     - specification
   * - met1 rail
     - 0.48 um, centred on the edge
     - m1.1, and the kit's rail width
   * - li1 rail
     - 0.17 um, centred on the edge
     - li.1
   * - rail mcons
     - one on each vertical track
     - ct.2
   * - diffusion to cell edge
     - 0.14 um
     - difftap.3 (0.27 um) across an abutment
   * - nfet strip
     - 0.235 um to 0.655 um
     - poly.8 end cap and poly.2 to the flipped row's poly
   * - pfet strip
     - 1.985 um to 3.095 um, or 2.355 um to 3.095 um with a fourth row
     - licon.9 and psdm.5a from the top poly contact row, poly.8 and poly.2 at the top
   * - lvt finger
     - 0.42 um or more
     - the least nfet_01v8_lvt width that has an ngspice model bin
   * - gate length
     - 0.15 um
     - poly.1a
   * - gate pitch
     - 0.48 um
     - poly.2 between two side-by-side poly pads
   * - end contact
     - 0.215 um from the end gate
     - licon.11
   * - poly contact rows
     - 0.93, 1.295 and 1.665 um, and 2.035 um over a 0.74 um pfet strip
     - licon.14 from the nfet strip, licon.9 with psdm.5a from the pfet strip, li.3 between rows
   * - N-well edge
     - 1.29 um, 0.19 um past the side edges and the top
     - ours, between difftap.9 from the nfet (0.995 um) and difftap.8 around the pfet (1.805 um), with nwell.2a across abutting cells
   * - implant edge
     - nsdm below 1.29 um, psdm above, each 0.19 um past its rail
     - nsd.5a and psd.5a around the diffusion
   * - lvtn
     - below 0.835 um, across the cell
     - lvtn.4b around the lvt gates, lvtn.2 across a tap cell
   * - npc
     - 0.745 um to 0.185 um above the top poly contact row, across the cell
     - licon.6 around the poly contacts, licon.4 from the diffusion contacts
   * - cell marker
     - areaid.standardc (81/4) over the cell
     - specification
   * - tap distance
     - 15 um from any diffusion
     - LU.2 and LU.3, and signoff's tap rule

Cells drawn from their networks
-------------------------------

``yolt_th23_1`` and ``yolt_th34w2_1`` are drawn by ``yolt.stack`` from their lists of nfets and pfets. It searches the
gate orders that both strips can follow, fewest diffusion breaks first, places gates and contacts, and routes the nets
one at a time in li1 and met1. A net that fails moves to the front and the routing starts again, up to 40 times for
one gate order. After 320 routing tries over all gate orders the network is refused, and the message names the cell
and the net that failed most. TH23 routes at its 64th try, TH34w2 at its 156th and the review's surviving TH34w2
mutant at its 254th, which sets the count with about a quarter to spare.

Two shortcuts keep a refusal short without changing which orders are tried, in which sequence, or what any of them
routes to. The search for gate orders leaves a branch as soon as one strip needs more breaks than the best order found
so far, counting for each strip the diffusions that its remaining fets need at least. Moving the failed net to the
front often brings back a net order that has already failed on the same gate order, and such a try counts as failed
again without being routed. Each maze search also files the shapes it must keep clear of by x once, rather than
gathering them again at every step. The GDS of both cells is byte for byte the same with and without these measures.

``tests/test_stack.py`` checks that the networks below are refused after the full count. Each is TH34w2 with one fet
end moved.

.. list-table:: Networks that no gate order wires
   :header-rows: 1

   * - fet moved
     - net that failed most
     - CPU time
   * - GOTO NULL pfet gated by D, from p3 to u
     - Z, in 69 tries
     - 10 to 14 s
   * - GOTO DATA nfet gated by C, from VGND to m2
     - Z, in 54 tries
     - 20 to 21 s
   * - HOLD DATA nfet gated by C, from VGND to m2
     - s, in 74 tries
     - 7 to 9 s

Each time is ``time.process_time`` around one ``stack.build`` call, run by ``build/venv/bin/python`` in a process of
its own on an 8-core machine, three runs per network with up to two networks at a time. Without the shortcuts and the
filed shapes the same networks took 70 to 81 s, 170 to 190 s and 235 to 247 s of CPU.

TH33 and TH22D
~~~~~~~~~~~~~~

``yolt_th33_1`` and ``yolt_th22d_1`` are drawn the same way, each in 10 sites (15.984 um2). TH33 routes at its 49th
try. TH22D puts RST at the left end of its gate order, because with Z there none of the first 60 orders routes within
the 320 tries, while with RST there the 39th try does. Its RST gates an nfet from Z to VGND and a pfet from VPWR to the
net t, the common top of GOTO NULL and HOLD NULL, so that GOTO NULL is three pfets deep.

Inverter, buffer and completion gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three smaller cells are drawn the same way. Their output is Y unless the module names another, and ``yolt_buf_2``
names X, as the kit's buffers do.

.. list-table:: Small cells drawn from their networks
   :header-rows: 1

   * - cell
     - network
     - sites
     - area
     - routes at try
   * - ``yolt_th12_1``
     - a NOR2 on Z into the output inverter, three nfets and three pfets
     - 4
     - 6.394 um2
     - 4
   * - ``yolt_inv_4``
     - four nfet and four pfet fingers gated by A
     - 5
     - 7.992 um2
     - 1
   * - ``yolt_buf_2``
     - an INV_1-sized stage from A to Z into two fingers of each device from Z to X
     - 4
     - 6.394 um2
     - 1

The areas are the lvs figures of ``signoff run signoff/yolt.toml``, in which drc, abutment, lvs, pex, lef and
original pass on all three, in CI runs Z3 and Z4 of ``doc/ci.rst``.

A pin normally takes the router's mcon on a contact column that lies on a vertical track. A one-gate cell has no such
column, because its end contacts lie 25 nm off the tracks. In such a placement each pin runs along a row on a met1
track from the grid column nearest a vertical track to the crossing. ``tests/test_stack.py`` draws the inverter
network in two sites this way, and the same six checks pass on it.

Two further measures came with these cells. The router checks a path step by step against the gates that it passes,
so a riser and a row of one net can between them leave another net's gate with no row for its pad. When the net's next
terminal then cannot be reached, the router names that gate, fixes its pad and routes the net again, as it does when
the starved gate is found after the whole net. Without this, Z of ``yolt_buf_2`` rises beside the A gate and ends the
gate order. An access point that the router reaches only through its mcon gets li1 of a poly pad's size around it,
0.33 um by 0.17 um, which meets li.6. X of ``yolt_buf_2`` is such a point.

Neither measure nor the one-gate access changes the cells above. Every routing try of TH23, TH34w2, the review's
mutant and the three refused networks ends as before, with the same net order, pads and access points, and the GDS of
every existing cell is byte for byte the same.

The tap cell
------------

``yolt_tap_1`` is one site wide, so that it also fills a one-site gap in the central block (design review R1). Its ptap
and ntap each sit in an implant island. The strip between island and rail is 0.38 um (nsd.1 and psd.1), and each island
keeps 0.42 um from the opposite implant of its neighbours, so that no two implant corners meet at a cell edge. The tap
cell draws no lvtn or npc, which leaves 0.48 um between the neighbours' bands, above the 0.38 um of lvtn.2 and the
0.27 um of npc.2.

Results
-------

The figures below come from ``signoff run signoff/central.toml`` as run by ``make test``.

.. list-table:: Cell areas and sign-off of the drawn views
   :header-rows: 1

   * - cell
     - area
     - drc, abutment, lvs, pex, lef, original
   * - ``yolt_inv_1``
     - 3.197 um2
     - pass
   * - ``yolt_tap_1``
     - 1.598 um2
     - pass (original does not compare cells with no device)
   * - ``yolt_th22_1``
     - 11.189 um2
     - pass
   * - ``yolt_th22n_1``
     - 12.787 um2
     - pass
   * - ``yolt_th23_1``
     - 19.181 um2
     - pass
   * - ``yolt_th34w2_1``
     - 23.976 um2
     - pass

The kit's ``sky130_fd_sc_hd__inv_1`` is 3.754 um2, from its LEF size of 1.38 um by 2.72 um.

Tie and fill cells
------------------

``yolt_tie_1`` drives HI through a pfet from VPWR gated by LO, and LO through an nfet from VGND gated by HI, so that no
gate sits on a rail. Both gates lie on the column at 0.48 um, which is cut between the strips. The nfet's poly turns
left above its strip and rises to the HI pad, and the pfet's poly turns right below its strip and falls to the LO pad.
The two pads sit side by side on the 1.295 um row, 0.21 um apart (poly.2). HI's li1 leaves the pfet drain, crosses
above the LO pad and drops to its own pad, so both nets stay on li1 and each pin covers track crossings at x = 0.24 um
or 0.72 um.

The fill cells draw the row frame alone: rails, N-well, implants, lvtn, npc and the VPB and VNB labels, with no
diffusion or poly. A fill of one, two, four or eight sites therefore joins the wells and implants of the cells on
either side, and a gap filled with them no longer splits the N-well (design review R1).

.. list-table:: Tie and fill cells
   :header-rows: 1

   * - cell
     - sites
     - area
   * - ``yolt_tie_1``
     - 2
     - 3.197 um2
   * - ``yolt_fill_1``
     - 1
     - 1.598 um2
   * - ``yolt_fill_2``
     - 2
     - 3.197 um2
   * - ``yolt_fill_4``
     - 4
     - 6.394 um2
   * - ``yolt_fill_8``
     - 8
     - 12.787 um2

The five cells pass signoff's drc, abutment, lvs, pex and lef checks in ``signoff run signoff/yolt.toml``, beside
every other cell of the library, in CI runs Z3 and Z4. Original compares the TIE only, because the fills have no
device.

The fill cells' LEF gives them the class CORE SPACER, as placers expect of fill cells, and every other row cell CORE.
``signoff/yolt.toml`` judges the TIE by ``benches/tie.sp`` in place of logic and arcs. The bench ramps VPWR up in 1 us
with 97.656 fF, the heaviest load of the grid, on each output, waits 2 ms, and prints the largest distance of HI from
VPWR and of LO from VGND over the next 1 ms. The rows ``tie_hi_held`` and ``tie_lo_held`` hold both under 1 mV at tt
and ss and at -40, 25 and 125 C. In a scratch run of the same deck with the lightest load of the grid, 1 fF, LO rose
to about 187 mV at the end of the supply ramp before the nfet pulled it back, at tt 25 C and at ss -40 C. A TIE that
holds an RST low should therefore see some load, or RST should be held by its driver until the supply has settled.
