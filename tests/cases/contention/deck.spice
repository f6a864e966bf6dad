contention case deck

Vdd vdd 0 1.8
Xdut p1 p2 n1 n2 n3 vdd 0 case_cell
Xshort p1 p2 n1 n2 vdd 0 case_cell
Xcrow ck p s d vdd 0 crowbar_cell
Xsplit ck p s d vdd 0 crowbar_split
.end
