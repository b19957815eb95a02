export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/slow.lib
