# $isunknown in Icarus 13

The testbench's check for unknown outputs failed on every edge although every output was known. Icarus 13
returns 1 from `$isunknown` of a concatenation that ends in a 1-bit signal (`$isunknown({a, b})` with
a = 4'b1010 and b = 1). The check now compares the reduction XOR of the outputs with `1'bx`, which is unknown
exactly when any bit is.
