export DESIGN_NAME = trz16_cmp42_opt
# One row of 31 sites, as its plan's rows give it
export DIE_AREA = 0 0 14.26 5.44
include $(dir $(lastword $(MAKEFILE_LIST)))macro.mk
