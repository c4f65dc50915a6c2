# Operators and vector names in the ngspice control language

Three things went wrong while tb/cosim_check.sp was written.

`let x = a > b` is an output redirect in the control language. It wrote an empty file named
after the right-hand side into the working folder and left x undefined. The decks use `gt` and
`lt` instead.

`echo ready = $&ready` printed the digital node `ready`, a list of values, and not the vector
made by `let ready = ...`. Vectors now get names that no node has, such as f_ready, and print
under the figure's name.

There is no round() function, so the decks use floor(x + 0.5).

In `benches/model_replica.sp` a vector made with `let` after the first `tran` was gone after
`reset` and the next `tran`: `let vtop = vhalf - dstep/2` failed with "RHS invalid", because
`vhalf` lived in the first run's plot. Vectors that must outlive a run are now made before the
first analysis, where they stay visible, and only assigned later.
