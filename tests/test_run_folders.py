import dataclasses

from settle_time import config, flow


def test_folders_differ_with_every_condition_of_the_decks():
    base = config.load(None)
    names = {flow.conditions(base)}
    for key, value in (("clock_slew", 96.6e-12), ("data_slew", 50e-12), ("load", 10e-15)):
        names.add(flow.conditions(dataclasses.replace(base, **{key: value})))
    assert len(names) == 4
    assert flow.conditions(base) == "clock18.6ps_data18.6ps_load5fF"


def test_folders_ignore_what_the_decks_do_not_take():
    base = config.load(None)
    other = dataclasses.replace(base, clock_period=1e-9, clock_high=0.5e-9, stages=3)
    assert flow.conditions(other) == flow.conditions(base)
