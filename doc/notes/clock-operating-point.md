# Clock bench: no operating point at ff with one mismatch draw

## What failed

In the sign-off's clock bench at ff_m40C_1v89, mismatch sample 4, on the ring
with the long-channel bias and its gate capacitor, the first operating point
of the transient failed in dynamic gmin, true gmin and source stepping. ngspice
went on to its transient operating point, which had not finished when the
bench's 30 minutes ran out, so the sample gave no duty cycle. The other nine
samples at ff, and every sample at tt and ss, finished. The same deck run by
hand with the sign-off's ngspice start-up file (HSPICE compatibility mode)
failed the same way, and without that file it converged, so the failure is
repeatable under the sign-off.

## Cause

The open bottom plates of the ring's band bank are joined to the rest of the
circuit only through capacitors and an off switch, so they have no DC path
(note "vco: band plates"). With every band bit set and the ring node held at
0 V by the deck's initial condition, the first matrix had no good start for
them. A deck copy with a 1 TOhm shunt on every node, or with node sets on the
ring's bias nodes, converged in true gmin stepping.

## Fix

The clock deck sets `.option rshunt=1e12`. The shunt is three orders of
magnitude above any resistance in the circuit and loads a node by far less
than 1 fF would at 1 GHz. The clock bench was run again at the three corners
with every mismatch sample on the deck with the shunt (build/signoff/clock-rshunt).
The plates' own bias, which removes the cause in the circuit, is still open.
