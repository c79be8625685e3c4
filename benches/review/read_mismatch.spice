Read stack current of 40 rows with the kit's mismatch switch on

.include corner.spice
.include read_stack.spice

.subckt eight_rows rbl vdd
vsense1 rbl s1 0
x1 s1 vdd vdd read_row
vsense2 rbl s2 0
x2 s2 vdd vdd read_row
vsense3 rbl s3 0
x3 s3 vdd vdd read_row
vsense4 rbl s4 0
x4 s4 vdd vdd read_row
vsense5 rbl s5 0
x5 s5 vdd vdd read_row
vsense6 rbl s6 0
x6 s6 vdd vdd read_row
vsense7 rbl s7 0
x7 s7 vdd vdd read_row
vsense8 rbl s8 0
x8 s8 vdd vdd read_row
.ends

* every row at rbl = vdd with both gates high
vsupply vdd 0 {vdd}
xa vdd vdd eight_rows
xb vdd vdd eight_rows
xc vdd vdd eight_rows
xd vdd vdd eight_rows
xe vdd vdd eight_rows

.control
set num_threads=1
op
let current = vector(40)
let index = 0
foreach group a b c d e
  foreach row 1 2 3 4 5 6 7 8
    let current[index] = i(v.x{$group}.vsense{$row})*1e6
    let index = index + 1
  end
end
let mean_ua = mean(current)
let sigma_ua = sqrt(mean((current - mean_ua)^2)*40/39)
let sigma_percent = 100*sigma_ua/mean_ua
print mean_ua sigma_ua sigma_percent
.endc
.end
