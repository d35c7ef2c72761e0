"""Charge-pump loop model of oro-spread: linear (loop) and time-domain (sampled)."""

from model.loop import Loop, integrated_jitter, mash11_phase_psd
from model.sampled import Mash11, SampledLoop, Transfer, Tuning

__all__ = ["Loop", "Mash11", "SampledLoop", "Transfer", "Tuning", "integrated_jitter", "mash11_phase_psd"]
