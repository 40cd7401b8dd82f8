export DESIGN_NAME = central_cells
export DESIGN_NICKNAME = central_cells

# PLATFORM keeps the kit's name, because the flow finds the GDS layer map in the
# kit's platform folder under that name
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(SEDGE_ROOT)/build/platform/sedge

export VERILOG_FILES = $(SEDGE_ROOT)/build/block/src/central_cells.v
export SDC_FILE = $(SEDGE_ROOT)/block/central_cells.sdc

# 84 sites by 8 rows, on the site grid of the die origin; the rows are wider
# than the tap distance so taps fall inside them
export DIE_AREA = 0 0 49.92 40.32
export CORE_AREA = 4.80 6.72 45.12 33.60
export PLACE_DENSITY = 0.50

export SYNTH_HIERARCHICAL = 0

# timing-driven placement starts by removing every buffer, the block's own included
export GPL_TIMING_DRIVEN = 0
