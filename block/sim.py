"""Transistor-level run of the routed register, extracted from the merged GDS: one token through q0..q31."""
from udon_audit.eda import ToolFailed


def run(gds, out, v):
    if v.standin:
        raise ToolFailed("the token walk needs our NRBL cells; the kit stand-ins have no such function")
    raise ToolFailed("token walk not written yet")
