The EKV model tool, which fits I0 and the slope factor of each device and evaluates eqs. (7), (8), (11) and (12) of the reference for STINV_1. It is not written yet (see signoff/pending).
