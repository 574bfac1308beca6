# Our cells, from [library] cells of signoff/swdraft.toml, the one list of
# them; the Makefile and block/config.mk include this.
SWDRAFT_TOML := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))swdraft.toml)
SWDRAFT_CELLS := $(shell python3 -c 'import sys, tomllib; print(*tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"])' $(SWDRAFT_TOML))
ifeq ($(strip $(SWDRAFT_CELLS)),)
$(error no cells read from [library] cells of $(SWDRAFT_TOML))
endif
