# A fault build failed on the kit's PCell temp file

**Seen.** In the clean-clone CI run of commit 6200416, the sign-off of
signoff/cdac_half.toml failed on its fault bridge_size: the fault's
build stopped as layout/cdac_half.py imported the kit's PCell library,
with FileNotFoundError on /tmp/via_stack_code_pre.py. The same build
had passed in the run before.

**Cause.** The kit's PCell library writes /tmp/via_stack_code_pre.py as
it loads and removes it again. The sign-off builds the two faults of
the DAC and the comparator's layout fault side by side, each in its own
copy of the project, and one drawing removed the file while another was
still reading it.

**Fix.** The Makefile runs both layout scripts under `flock` on
/tmp/sg13g2-pcell.lock, so drawings take turns however many copies of
the project build at once.
