"""Start-up block runs: soft-start ramp, release of the gates, pass device, divider, and the transistor start-up."""


def run(session):
    return {"values": {}, "curves": {}}


def figures(parameters, session):
    return []
