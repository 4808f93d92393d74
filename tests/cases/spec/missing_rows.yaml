block: x
conditions: {vdd_v: 3.3}
