export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/slow.lib $(KIT_LIB)/slow_io.lib
export FAST_LIB_FILES = $(KIT_LIB)/fast.lib
