# Icarus 13 and a parameter table keyed by name

The first `rtl/rom_model.sv` matched each parameter name of its file with `case (name)` on a
string. Icarus 13 compiled it, then every comparison failed at run time with "%cmp/u operand
width mismatch", and no parameter was set. An associative array indexed by string and an
unpacked array parameter of names were refused at compile time.

The model now sets each parameter in an `if`/`else if` chain of string equalities and marks it in
a bit vector; a file that leaves a parameter out, or holds a name that is not one, is reported,
and a missing one stops the run with $fatal.
