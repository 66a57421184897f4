* rppd_cell and rppd_twin: resistance from A to B at 1 uA, with B and the substrate grounded
Vss vss 0 0

Icell 0 cell_a dc 1u
Xcell cell_a 0 vss rppd_cell
Itwin 0 twin_a dc 1u
Xtwin twin_a 0 vss rppd_twin

.control
set num_threads=1
op
let cell_kohm = v(cell_a) / 1e-6 / 1e3
let twin_kohm = v(twin_a) / 1e-6 / 1e3
echo "cell_kohm = $&cell_kohm"
echo "twin_kohm = $&twin_kohm"
.endc
.end
