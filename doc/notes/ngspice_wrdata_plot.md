# wrdata refused the per-cycle table

**Seen.** `wrdata` with `set wr_singlescale` stopped the macro bench with "Option
'singlescale' not possible" after a 25 minute run.

**Cause.** The per-cycle vectors were made with `let x = vector(n)` in the transient plot,
whose scale is time; they are not of its length.

**Fix.** They live in a plot of their own (`setplot new`), filled from the transient plot
through `{$cplot}.name[k]`; the first vector made there is the scale. A vector's length in
`vector()` is passed as a string variable, since the new plot does not see the old one's
vectors.
