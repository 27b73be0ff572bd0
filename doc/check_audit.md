# Audit of our own checks

An audit at commit c68c617 ran 23 one-line mutations of our checks and measurements (not `signoff`'s) on a copy; 20 survived. tests/mutations/audit.toml writes as text changes the mutations that its report names, and one for each case that it names without a mutation: 24 in all. `python tests/mutations/run.py` applies each to a copy of the tree without build/ and .git and runs the named test file there with `-x`.

## Run

`python tests/mutations/run.py --workers 6` on the working tree of the commit that adds this file; every mutation is caught.

| mutation | caught by |
|---|---|
| energy_counts_watched_loads_only | tests/test_characterise.py::test_energy_takes_off_every_rising_load_watched_or_not[watched0-unwatched0] |
| liberty_indices_swapped | tests/test_liberty_view.py::test_templates_hold_the_grid_in_its_order[power_lut_template-input_transition_time] |
| leakage_states_inverted | tests/test_liberty_view.py::test_leakage_states_are_the_inputs_as_they_are[trz16_dcvs_oa22_2] |
| cell_leakage_is_the_largest | tests/test_liberty_view.py::test_leakage_states_are_the_inputs_as_they_are[trz16_dcvs_oa22_2] |
| max_capacitance_is_the_first_load | tests/test_liberty_view.py::test_outputs_may_drive_the_heaviest_load_of_the_grid[trz16_inv_4] |
| hold_of_one_nanosecond | tests/test_block_check.py::test_hold_just_past_a_whole_nanosecond[delays0-4] |
| hold_of_the_largest_delay | tests/test_block_check.py::test_hold_just_past_a_whole_nanosecond[delays0-4] |
| unsettled_output_not_judged | tests/test_block_check.py::test_output_still_moving_at_the_first_sample_is_unsettled |
| short_simulation_output_read | tests/test_block_check.py::test_simulation_that_stops_early_fails |
| missing_port_not_judged | tests/test_block_check.py::test_edited_port_fails_naming_it[missing] |
| extra_port_not_judged | tests/test_block_check.py::test_edited_port_fails_naming_it[extra] |
| port_direction_not_judged | tests/test_block_check.py::test_edited_port_fails_naming_it[direction] |
| cell_type_not_judged | tests/test_block_check.py::test_swapped_cell_fails_the_simulation[ao221 as oa22] |
| recorded_time_may_be_true | tests/test_bench.py::test_bad_recorded_times_refused, the case `trz_dcvs_xnor2_1 = true` |
| corner_notch_on_one_diagonal | tests/test_route.py::test_corners_that_meet |
| database_unit_not_judged | tests/test_pins.py::test_database_unit[0.002-False] |
| partial_extraction_not_judged | tests/test_pins.py::test_extraction_of_part_of_the_metal1_cannot_be_checked |
| tracks_past_the_cell | tests/test_pins.py::test_pin_past_the_last_track[4.83-0.46] |
| gate_type_without_the_well | tests/test_pins.py::test_gate_without_implant_takes_its_type_from_the_well[p-well-True] |
| wiring_area_at_the_fringe_value | tests/test_plan.py::test_wiring_capacitance_of_one_shape_by_hand |
| unread_specify_statement_is_zero | tests/test_block_check.py::test_statement_the_check_cannot_read_fails_with_its_text[$setup(A, posedge B, 0.1)] |
| specify_delay_of_one_number_only | tests/test_block_check.py::test_every_path_form_is_read[(A +=> Y) = (0.1:0.2:0.3, 0.25)-0.3] |
| port_width_not_judged | tests/test_block_check.py::test_edited_port_fails_naming_it[width] |
| retarget_time_halved | tests/test_bench.py::test_retarget_time_against_the_retargeters_own_clock |

## Notes

- The energy of ao221_2's B1-rising slot at grid point [3][3] is 12.6 % over a deck with a 1 ps step (0.104 against 0.092 pJ): a listed miss in tests/test_built.py. At [6][6] the two agree within 10 %, and that case catches energy_counts_watched_loads_only on the built library as well.
- No drawn layout reaches the partial-extraction guard of check-pins, because the cell is flattened before extraction; its test halves what extraction returns.
- The wiring-capacitance estimate subtracted shared vertical edges between pieces that merge() never gives, since it returns horizontal strips. We removed that branch; the L and cross cases of tests/test_plan.py hold the rest to a hand calculation.
- The retarget time is held to the retargeter's own progress stamps in the same run. A second run of the same command, by wall or CPU time, varied from run to run on this machine by more than half (ao221: 3.0 to 4.9 s of CPU over six runs, three at each of two hash seeds), too much to catch a factor of 2 without false failures.
