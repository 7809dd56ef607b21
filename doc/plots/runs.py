"""Reading a signoff sim run's waveforms and naming the run."""

from pathlib import Path

import numpy


def waves(folder, name):
    """The columns that a deck's wrdata wrote into its run folder, by vector name."""
    path = Path(folder) / name
    with open(path) as text:
        names = text.readline().split()
    data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    return {column: data[:, index] for index, column in enumerate(names)}


def label(folder):
    """bench and corner of a run folder such as build/plots/wake/spec/wake_plot/ss_cold"""
    path = Path(folder).resolve()
    return path.parent.name, path.name


def crossing(time, wave, level):
    """first time that wave passes level, either way"""
    above = wave > level
    index = numpy.flatnonzero(above[1:] != above[:-1])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])
