* ota: a stand-in for its netlist as extracted by Magic, which is not kept
