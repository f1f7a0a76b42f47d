"""Blocks placed and routed by OpenROAD-flow-scripts (sky130hd) with our cells, and their signoff:
structural netlist -> SDC -> ORFS -> merged GDS -> Magic DRC, KLayout DRC, netgen LVS, OpenSTA."""
