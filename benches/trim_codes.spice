bamvane trim codes: rising trips at code 0 and one other code of TRIM[5:0], both RSEL settings
.param code=0
.csparam trim_code={code}
.control
let other = trim_code
set other = "$&other"
if $other = 0
  set codes = ( 0 )
else
  set codes = ( 0 $other )
end
.endc

.include benches/trim_codes.inc
.end
