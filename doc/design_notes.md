# Design notes

Each entry is a failure met during design, with its cause and the fix.

## Whole converter

**Operating point not found.** The first whole-converter run failed its operating point at ss_cold, and the transient fallback ran out of time steps. The summing nodes of the stages in amplify and the CMFB capacitor nodes connect only to capacitors and gates, so the DC matrix was singular there. A 1 Tohm shunt on every node was too weak against the pivot tolerance. `.option rshunt=1e9` gives each node a 1 Gohm path; dynamic gmin stepping then converges. The leak is about 0.35 nA from a summing node, which moves 0.4 pF by 11 uV in a 12.5 ns hold, far below 1 LSB (3.9 mV).

**RTL lost its ports on a second analysis.** An `op` before the `tran` restarted the Icarus co-simulation with zero ports ("mismatched XSPICE/co-simulator input counts: 17/0"), and DOUT stayed at zero. The bench now runs one `tran` and takes the bias check from its first point, which is the operating point.

**Vector order at the d_cosim bridge.** ngspice maps the first node of a d_cosim vector to its most significant bit. With the order reversed, the clock reached t[2] and DOUT stayed at zero. The bench lists the nodes MSB first, and tests/test_cosim.py checks the worked case and the stage weights through the same bridge.

**Run time.** The 10-cycle probe at ss_cold first took 40 CPU s per cycle. The RTL's XSPICE bridges had cut trtol to 1, and the default sparse solver was slow on 1,300 PSP devices. `.option xtrtol=7 klu` halved the time steps and the cost of each.
