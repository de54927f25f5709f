Netlist measures of dB in batch ngspice
=======================================

A netlist line such as ``.meas ac g find vdb(out) at=1e6`` makes ngspice 45 in batch mode warn "can't parse 'vd'" and then stop with "no data saved for A.C. Small signal analysis". The AC benches therefore measure in a control block on vectors formed with ``let``, and a parameter that the control block needs, such as a code's nominal gain, is passed with ``.csparam``.
