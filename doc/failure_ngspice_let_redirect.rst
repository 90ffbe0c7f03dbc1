Comparison in a ngspice let statement
=====================================

A bench computed a decision with ``let bit = level > 0.6``. The decision was always
zero, and a file named ``0.6`` appeared in the run folder.

Cause
-----

In the ngspice control language ``>`` on a command line is an output redirection, so
the statement evaluated ``level`` and wrote it to a file.

Fix
---

Every comparison in the benches uses the operators ``gt``, ``lt``, ``ge``, ``le``,
``eq`` and ``ne``.
