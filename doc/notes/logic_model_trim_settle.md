# The model bench could not see a TRIM that moves with the read

The first cut of `tb/rom_trim_model_tb.sv` judged the search by its landing and by the macro pins
of a quiet search. A copy of `rom_trim` with the gap's early `m_trim <= c_sat` removed, so that
TRIM changed on the same falling edge as each code's first reference read, still passed every
check with every parameter file. The real-number model takes TRIM at the rising edge and has no
latch that is open during precharge, so a TRIM that arrives with the read reads the same as one
that arrived a cycle early, and the bench's reference trace came from the same design.

The landing group now counts the reference reads whose TRIM differs from its value at the rising
edge before, and expects none. The copy without the early TRIM fails it with every parameter file
whose first pass is above code 0.
