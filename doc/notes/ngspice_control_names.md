# ngspice .control: '>' and vector names

Seen while writing tb/cosim_check.sp.
- `let x = a > b` is an output redirect in the control language: it wrote an
  empty file named after the right-hand side into the working folder and
  left x undefined.  Fix: use `gt`, `lt`.
- `echo ready = $&ready` printed the digital node `ready` (a list of values),
  not the vector made by `let ready = ...`.  Fix: vectors get names that no
  node has (f_ready) and print under the figure's name.
- There is no round(): use floor(x + 0.5).
