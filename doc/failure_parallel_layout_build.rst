Two layout builds at once
=========================

The clean clone's `.ci/run` of commit 0fef25b failed its faults check on the machine that
runs CI: the build of the planted fault ckd_as_ckb (`make gds` in the fault's copy) ended
with an error, and a fault whose build fails is not caught. The same commit's faults had
been caught in three clean clones here.

Cause
-----

The kit's PCell library preprocesses its device code into files of fixed names in the
temporary folder (`nmos_code_pre.py` and so on), imports them and deletes them. The two
circuit faults rebuild the layout in their own copies at the same time, so one build could
delete a file that the other was about to import. Eight builds started at once from the
old script ended with three failures here.

Fix
---

The layout script points Python's temporary folder at a private folder while it imports
the kit's PCells, and restores it afterwards. The drawn core is unchanged (the same GDS
from both scripts). A test in `tests/tools` starts four builds at once and requires all to
end with the same core; it failed in two of three runs against the old script.
