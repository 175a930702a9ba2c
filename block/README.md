The routed 2-bit dual-rail NCL adder: structural netlist, testbench and OpenROAD flow configuration. It is not written yet (see signoff/pending).
