export DESIGN_NAME = trz16_cmp42_orig
# One row of 66 sites, as its plan's rows give it
export DIE_AREA = 0 0 30.36 5.44
include $(dir $(lastword $(MAKEFILE_LIST)))macro.mk
