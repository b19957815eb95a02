export SLOW_LIB_FILES = $(KIT_LIB)/slow.lib
export FAST_LIB_FILES = $(KIT_LIB)/fast.lib
