.PHONY: pattern lvs pex datasheet

# every word of the image at tt and fs, into doc/pattern.rst; PATTERN_ADDRESSES=0,1,7 reads a few
pattern: build
	$(PYTHON) scripts/pattern.py --size $(SIZE) $(if $(PATTERN_ADDRESSES),--addresses $(PATTERN_ADDRESSES) --record build/pattern/subset.rst)

# the sign-off command's own extraction and match of each drawn block
lvs: layout netlist
	@mkdir -p build/lvs
	@status=0; for cell in $(DRAWN); do \
	  if signoff extract signoff/$$cell.toml $$cell --out build/lvs/$$cell --to build/lvs > build/lvs/$$cell.log 2>&1 \
	    && grep -q '^Final result: Circuits match' build/lvs/$$cell/cells/$$cell/netgen.out; then \
	    echo "lvs $$cell: match ($$(grep '^Final result' build/lvs/$$cell/cells/$$cell/netgen.out | tail -1))"; \
	  else \
	    echo "lvs $$cell: MISMATCH"; cat build/lvs/$$cell.log; status=1; \
	  fi; \
	done; exit $$status

pex: layout netlist
	@mkdir -p build/pex/log
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell --out build/pex/log/$$cell --to build/pex > build/pex/log/$$cell.log 2>&1 \
	    || { cat build/pex/log/$$cell.log; echo "pex $$cell: extraction failed"; exit 1; }; \
	done
	@$(PYTHON) scripts/datasheet.py --pex $(DRAWN:%=build/pex/%.spice)

# needs the record of a whole signoff run of signoff/tatrom.toml in build/signoff/tatrom;
# DATASHEET_FLAGS=--reuse keeps the sweeps already in build/datasheet
datasheet: build pex
	$(PYTHON) scripts/datasheet.py $(DATASHEET_FLAGS)
