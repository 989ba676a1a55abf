# Verilator build of the kea_rx harness.  Products go to build/rx/ (not committed).
ROOT   := $(abspath ../..)
OUT    := $(ROOT)/build/rx
RTL    := $(sort $(wildcard $(ROOT)/rtl/*.sv))
TB     := $(ROOT)/benches/rx/tb_rx.sv
BIN    := $(OUT)/obj/Vtb

.PHONY: build lint clean
build: $(BIN)

$(BIN): $(RTL) $(TB) Makefile
	mkdir -p $(OUT)
	verilator --binary --timing -O2 -Wno-fatal --top-module tb -Mdir $(OUT)/obj \
	    -j 2 -CFLAGS -O1 $(TB) $(RTL) > $(OUT)/build.log 2>&1 || (cat $(OUT)/build.log; exit 1)

lint:
	verilator --lint-only -Wall --top-module kea_rx $(RTL)

clean:
	rm -rf $(OUT)/obj
