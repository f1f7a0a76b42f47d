magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 70 220 148 330
<< polycont >>
rect 92 258 126 292
<< locali >>
rect 92 242 126 308
<< properties >>
string FIXED_BBOX 0 0 184 544
<< end >>
