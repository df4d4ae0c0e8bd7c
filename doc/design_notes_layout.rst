Layout design notes
===================

Each section records a failure met while drawing the first integrator, its
cause and its fix.

Port labels missed their metal
------------------------------

The first extraction left the 28 DAC gate ports and vcm unconnected, and
split pd and vdd into a labelled piece and an unlabelled one.

Cause: the labels were placed from the access points as they were before the
rows were stacked, about 180 um below the gates. The labels of nets with
tracks sat at the leftmost access of the net, which lies beyond the track of
the channel that was chosen, so they landed on no metal.

Fix: the script labels a port after the stack is built, on the Metal3 pad of
its only access or at the left end of its own track. LVS then matched.

Slivers of buried layer at the ntaps
------------------------------------

KLayout reported NBL.a (nBuLay narrower than 1 um) at every ntap1 of the
bank switch wells and at the end of the DAC switch well.

Cause: the deck generates nBuLay 1 um inside every NWell that is wider than
3 um, and the ntap1 PCell draws its own nBuLay 0.24 um around its active
area. Where a tap sat near the edge of a well, the two overlapped in part and
their union had steps about 0.5 um wide.

Fix: every NWell extends at least 1.3 um beyond each of its ntaps, so the
generated layer covers the tap's own. Wells of different nets are therefore
placed 4.6 um apart.

Small gate straps and a far tap
-------------------------------

KLayout reported 38 Metal1 islands under 0.09 um2 (M1.d) and one N+ area
more than 20 um from a substrate tie (LU.b).

Cause: the gate strap of a single-finger device was 0.29 um by 0.30 um, and
the ptaps of a row were placed every 30 um of devices, so the middle of a wide
device could end up more than 20 um from both.

Fix: gate straps are at least 0.32 um long, and ptaps and ntaps are placed
every 15 um of devices.

The middle of the input quad was out of reach of its taps
---------------------------------------------------------

LU.b asks that every part of an N+ active area outside an NWell lie within
20 um of a substrate tie. The middle of the input pair's quad lay farther
than that. The DRC of the sign-off run did not report it, because the kit's
deck flags an N+ area only when no part of it comes within 20 um of a tie.

Cause: the quad was one member of its row, 51.2 um wide and 20.6 um tall,
and a row places its ptaps only beside its members. The middle of the quad
lay about 26 um from both.

Fix: a 1 um ptap runs up the middle of the quad through both halves, its
active area 0.6 um clear of the Metal2 straps of the devices beside it. The
two devices of each half stand 3.8 um apart, strap to strap, to hold it.
It lies in the middle of both pairs, so their common centroid does not
move. The row builder now refuses a member that the taps beside it cannot
reach, unless the member holds a tap of its own.

With this fix, a KLayout check of every part of the N+ active area outside
NWell (LU.b) and of the P+ active area inside NWell (LU.a), with the ties
grown by 20 um in 0.5 um octagon steps as the kit's deck grows them, finds
no part out of reach in the drawn integrator1. ``signoff run
signoff/integrator1.toml --only drc,lvs`` passes on the same layout.

Bank bit lines blocked the switches
-----------------------------------

The first floorplan ran each bank's 20 Metal4 bit lines, 1.2 um apart, down
into the channel that the bank switches face. No switch could be placed under
a bank without a stub within a column of a bit line, and the checker stopped.

Fix: the lines end on one Metal3 bus per bit below the fixed capacitor, so a
bank brings six accesses to the channel. The rows that share a channel are
then placed device by device, and a device moves right until its stubs clear
the columns of the other side.

Two dense rows stretched each other
-----------------------------------

The first floorplan let two rows of transistors face one channel from both
sides, the PMOS row and the op-amp's NMOS above the bank channel, and the
input pair under the DAC switches. Every stub of one row had to clear every
column of the other, so the PMOS row grew to 185 um and the input-pair row to
240 um, and the block to 383 um by 229 um.

Fix: a channel is shared only where one side is sparse (the capacitors face
the bank switches and loads). The other PMOS sit in a second row with a
channel of their own, and each NMOS row faces its own channel. The block is
now 284 um by 259 um. The wiring capacitance stayed near 3.6 pF in total,
because the long tracks and the spines set most of it.

The alone bench stalled in its operating point
----------------------------------------------

The integrator1_alone deck converged at the slow and fast corners in about a
minute, and stalled in gmin stepping at typical for more than 12 minutes, with
a singular-matrix warning at a node between two rppd segments.

Cause: only the integrator's outputs and virtual grounds had nodesets, so
Newton started the op-amp's inner nodes at 0 V.

Fix: nodesets on the tail, the first-stage outputs and the CMFB node (0.3,
0.6, 0.6 and 0.4 V), as the static error deck has. The typical run now takes
19 s.

The loops bench outgrew its time limit
--------------------------------------

On the schematic the loops bench took about 1.5 CPU minutes a corner. On the
extracted integrator1 it took 29 CPU minutes at typical, and at slow it was
stopped by the bench's 30-minute limit with 118 of its 128 tables written.

Cause: the extracted netlist adds about 3,700 capacitors, most of them
couplings between nets, and every one of the 64 AC analyses reorders and
factors the complex matrix again (475 s of reordering and 950 s of factoring
at typical). KLU, which would factor it faster, stopped with 'out of memory'
in these AC runs.

Fix: the loops bench first got 90 minutes. It now runs on KLU with nodesets
on the transistor nets only, in about 1 CPU minute a corner, and its limit is
15 minutes. The benches' design notes give the cause of the KLU stop.
