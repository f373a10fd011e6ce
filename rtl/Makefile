# ---------------------------------------------------------------------------
# Makefile  encoder d_cosim library for ngspice
# ---------------------------------------------------------------------------
# vlnggen names its output after a .v source and leaves the name empty
# (".so") for .sv sources, so the one library it writes is renamed.

ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL     := $(ROOT)/rtl
BUILD   := $(ROOT)/build/rtl
SOURCES := $(RTL)/encoder_cosim.sv $(RTL)/encoder.sv
LIBRARY := $(BUILD)/encoder_cosim.so

NGSPICE ?= ngspice
VLNGGEN := $(NGSPICE) -- vlnggen

.PHONY: all clean

all: $(LIBRARY)

# ---- cosim library -----------------------------------------------------------
# HOME points into the build folder, so no user .spiceinit is read and an
# empty HOME works.
$(LIBRARY): $(SOURCES) $(RTL)/Makefile
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	cd $(BUILD) && HOME=$(BUILD) $(VLNGGEN) --top-module encoder_cosim \
	    -Wall $(SOURCES) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	built=$$(find $(BUILD) -maxdepth 1 -type f -name '*.so'); \
	test "$$(echo $$built | wc -w)" -eq 1 || { cat $(BUILD)/vlnggen.log; exit 1; }; \
	mv "$$built" $@

clean:
	rm -rf $(BUILD)
