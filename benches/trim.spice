bamvane production trim: successive approximation of TRIM[5:0] at 125.17 C, then the trimmed trips
.include benches/trim_search.inc
.end
