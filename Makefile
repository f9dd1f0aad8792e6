MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all primitives roles tile check signoff test generated clean

all: signoff

primitives:
	$(MAGIC) layout/primitives.tcl < /dev/null

roles:
	$(MAGIC) layout/roles.tcl < /dev/null

# the tile's cells from the role cells as built
tile:
	$(MAGIC) layout/lo_path.tcl < /dev/null

# the layout rule check on the cells as built; it builds nothing, so that a
# fault planted in a built cell stays in place
check:
	$(MAGIC) layout/check.tcl < /dev/null

signoff: primitives roles tile
	signoff run signoff/primitives.toml
	signoff run signoff/lo_tile.toml

# the tests read the built cells
.NOTPARALLEL: test
test: primitives roles tile
	$(MAGIC) tests/run.tcl < /dev/null

# committed files written by scripts from the kit, the configuration and
# the sizing input
generated:
	tclsh lib/make_bins.tcl
	tclsh benches/make_op.tcl
	tclsh lib/sizing.tcl

clean:
	rm -rf build
