* A held node hangs on a source through a noiseless resistor, open during the
* transient and 1 mOhm while a bias point is held. sense carries the noise
* current into the node as a voltage, and probe follows the node.
.subckt hold node sense probe
vh h 0 0
rh node h 1e12 noisy=0
hs sense 0 vh 1
ep probe 0 node 0 1
.ends
