# Icarus 13 and $isunknown of a concatenation in an if

rom_trim_tb reported x or z on outputs that printed as clean 0 and 1. Icarus 13 takes
`if ($isunknown({w, b}))` as true when w is a wire and nothing is unknown, although the same
call in $display prints 0. The benches now test a reduction XOR, `(^{...}) === 1'bx`, or each
bit against 0 and 1.
