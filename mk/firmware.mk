# Asrota's bring-up code (firmware/, C99): docs/firmware.md.
#   make firmware   build/firmware/asrota_bringup.o (the code alone, as a product build takes
#                   it) and build/firmware/libasrota_fw.so (the same source, position
#                   independent, for the ctypes shim firmware/shim.py); part of `make build`
FW_CC := gcc
FW_CFLAGS := -std=c99 -Wall -Wextra -Werror
FW_SRC := firmware/asrota_bringup.c
FW_HDR := firmware/asrota_bringup.h firmware/asrota_regs.h

.PHONY: firmware
firmware: build/firmware/asrota_bringup.o build/firmware/libasrota_fw.so

build/firmware/asrota_bringup.o: $(FW_SRC) $(FW_HDR)
	@mkdir -p $(@D)
	$(FW_CC) $(FW_CFLAGS) -O2 -c $(FW_SRC) -o $@

build/firmware/libasrota_fw.so: $(FW_SRC) $(FW_HDR)
	@mkdir -p $(@D)
	$(FW_CC) $(FW_CFLAGS) -O2 -fPIC -shared $(FW_SRC) -o $@
