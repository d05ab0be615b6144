bamvane trim steps: rising trips at seven codes of TRIM[5:0], both RSEL settings
* the codes: the ends of the range, both neighbours of code 0 (-1 to 0 carries into the sign bit)
* and the carry into bit 4 (15 to 16)
.control
set codes = ( 0 -32 -1 1 15 16 31 )
.endc

.include benches/trim_codes.inc
.end
