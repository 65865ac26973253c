.PHONY: array-1k

array-1k: build/spice/rom_array_1k.spice build/spice/rom_array_1k_full.spice

build/spice/rom_array_1k.spice: data/image_1k.hex data/read_order_1k.txt scripts/make_array.py tatrom/image.py
	@mkdir -p build/spice
	$(PYTHON) scripts/make_array.py --1k data/image_1k.hex $@

build/spice/rom_array_1k_full.spice: scripts/make_array.py tatrom/image.py
	@mkdir -p build/spice
	$(PYTHON) scripts/make_array.py --1k --all-coded $@
