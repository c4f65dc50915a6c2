# Icarus 13: $isunknown of a concatenation in an if

Seen: rom_trim_tb reported x/z on outputs that printed as clean 0/1.
Cause: Icarus 13 takes `if ($isunknown({w, b}))` as true when w is a wire and
nothing is x (the same call in $display prints 0).  Fix: the benches test a
reduction XOR instead, `(^{...}) === 1'bx`, or each bit against 0 and 1.
