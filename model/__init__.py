from model import calibration, loop, network, noise, parameters, plant
