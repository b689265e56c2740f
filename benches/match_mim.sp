MiM load matching testbench

* mim_load alone, top plate driven through its own ammeter
vmim_load_drive mim_load_drive 0 dc 0 ac 1
vmim_load_top mim_load_drive mim_load_top 0
xmim_load mim_load_top 0 mim_load

* mim_load_pair, both top plates driven at once, common bottom plate grounded
vmim_load_pair_drive mim_load_pair_drive 0 dc 0 ac 1
vmim_load_pair_a mim_load_pair_drive mim_load_pair_topa 0
vmim_load_pair_b mim_load_pair_drive mim_load_pair_topb 0
xmim_load_pair mim_load_pair_topa mim_load_pair_topb 0 mim_load_pair

.control
set num_threads=1
ac lin 1 1meg 1meg

* C = |i| / (2 pi f v) with v = 1 V, in pF
let mim_load_pf = mag(vmim_load_top#branch) / (2 * pi * 1e6) * 1e12
let mim_load_pair_c1a = mag(vmim_load_pair_a#branch) / (2 * pi * 1e6) * 1e12
let mim_load_pair_c1b = mag(vmim_load_pair_b#branch) / (2 * pi * 1e6) * 1e12
echo mim_load_pf = $&mim_load_pf
echo match mim_load_pair C1 C1A $&mim_load_pair_c1a
echo match mim_load_pair C1 C1B $&mim_load_pair_c1b
.endc

.end
