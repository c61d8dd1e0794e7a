Design failures
===============

Each failure met while building the column, with its cause and the fix that was made.

Sequencer and co-simulation
---------------------------

The sequencer never left reset in its first co-simulation.
  d_cosim gives the first node of its list to the leftmost bit of the vector, so with vectors
  declared ``[8:0]`` the clock landed on a window bit. The wrapper now declares its vectors
  ``[0:8]``, in the order of the nodes.

The reset test reported unknown outputs that were not unknown.
  Icarus 13 returns true from ``$isunknown`` on some concatenations of known bits. The bench
  tests the reduction XOR of the outputs against ``x`` instead.

A second transient in one deck left the sequencer's outputs at zero.
  d_cosim does not restart its Icarus process for a second ``tran``. The start-up bench keeps
  one transient and holds the column unpowered until its own ramp, which costs little.

Benches
-------

Fire flags read as zero and a stray file appeared in the run folder.
  In an ngspice control block ``>`` redirects output, so ``let fired = flag > half`` wrote a
  file. Comparisons in control blocks use ``gt`` and ``lt``.

Decks typed out by the pattern writer did not parse.
  The piecewise-linear sources lacked their closing parenthesis. The writer's test, which
  matches whole source lines, found it.
