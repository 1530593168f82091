start-up at the nominal and the corner trim codes

.param slope = 8
.param mag = 13

.control
compose slope_codes values 8 0 0 15 15
compose mag_codes values 13 0 31 0 31
let index = 0
while index lt 5
  let slope_code = slope_codes[index]
  let index = index + 1
end
.endc
.end
