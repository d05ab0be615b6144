bamvane production trim with q2's collector-substrate leakage doubled
.include benches/trim_search.inc

* 64 more collector junctions on q2's collector, as many as q2 has, as in bench trip_leak
.include benches/leak_units.inc
vleak x1.xbias.c2 LEAK 0
xleak1 LEAK 0 leak_units
.end
