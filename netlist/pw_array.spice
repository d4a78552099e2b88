* pocketwave six-cell gain array

.subckt pw_array B1 B2 B3 B4 B5 B6 C1 C2 C3 C4 C5 C6 M1 M2 M3 M4 M5 M6 E1 E2 E3 E4 E5 E6
+ VCAS RNG RNGN GND
x1 B1 C1 M1 E1 VCAS RNG RNGN GND pw_cell
x2 B2 C2 M2 E2 VCAS RNG RNGN GND pw_cell
x3 B3 C3 M3 E3 VCAS RNG RNGN GND pw_cell
x4 B4 C4 M4 E4 VCAS RNG RNGN GND pw_cell
x5 B5 C5 M5 E5 VCAS RNG RNGN GND pw_cell
x6 B6 C6 M6 E6 VCAS RNG RNGN GND pw_cell
.ends pw_array
