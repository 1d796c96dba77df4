# Drawn core
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout extract

layout:
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	test -s build/layout/core.gds

extract: layout
	signoff extract signoff/core.toml core
	signoff sim signoff/core.toml core_loss --corner tt
