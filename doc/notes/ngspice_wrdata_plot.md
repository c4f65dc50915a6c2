# wrdata refused the per-cycle table

`wrdata` with `set wr_singlescale` stopped the macro bench with "Option 'singlescale' not
possible" after a 25 minute run.

The per-cycle vectors were made with `let x = vector(n)` in the transient plot, whose scale is
time, so they were not of its length.

They now live in a plot of their own made by `setplot new`, filled from the transient plot
through `{$cplot}.name[k]`, and the first vector made there is the scale. A vector's length in
`vector()` is passed as a string variable, because the new plot does not see the old one's
vectors.
