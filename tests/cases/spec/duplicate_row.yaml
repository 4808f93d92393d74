block: x
conditions: {vdd_v: 3.3}
rows:
  - {name: a_db, quantity: q, condition: c, brief: null, limit: ">= 1", unit: dB, hand: null, decision: added, reason: r}
  - {name: a_db, quantity: q, condition: c, brief: null, limit: ">= 2", unit: dB, hand: null, decision: added, reason: r}
