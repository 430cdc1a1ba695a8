Time step collapse at the photodiode junction
=============================================

Several transients stopped with "timestep too small" naming the bench
photodiode's junction, first with the kit's dantenna and later with
ddnwpsub. Neither junction is the cause. The failures come from Newton
diverging in the handshake logic, and ngspice names a stale or unrelated
node when it gives up; see the note on event transients. The photodiode
itself is now ddnwpsub, which has no capacitance on its series-resistance
nodes, and ``function`` no longer needs the trap method.
