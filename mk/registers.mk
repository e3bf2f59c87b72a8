# The register map's one table (model/register_map.py) and the files generated from it:
#   make registers        write docs/register_map.md, firmware/asrota_regs.h and
#                         model/register_decode.py from the table (model/gen_registers.py)
#   make registers-check  exit non-zero when a committed generated file is not what the
#                         table gives; also the header through gcc -std=c99
PYTHON ?= python3
.PHONY: registers registers-check

registers:
	$(PYTHON) -m model.gen_registers

registers-check:
	$(PYTHON) -m model.gen_registers --check
	gcc -std=c99 -Wall -Wextra -Werror -fsyntax-only firmware/asrota_regs.h
