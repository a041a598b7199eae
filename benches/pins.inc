* Static pins of the macro from the parameters n and trim, one bit each
vn0 N0 0 {vdd * (n - 2 * floor(n / 2))}
vn1 N1 0 {vdd * (floor(n / 2) - 2 * floor(n / 4))}
vn2 N2 0 {vdd * (floor(n / 4) - 2 * floor(n / 8))}
vn3 N3 0 {vdd * (floor(n / 8) - 2 * floor(n / 16))}
vn4 N4 0 {vdd * (floor(n / 16) - 2 * floor(n / 32))}
vt0 TRIM0 0 {vdd * (trim - 2 * floor(trim / 2))}
vt1 TRIM1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vt2 TRIM2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
