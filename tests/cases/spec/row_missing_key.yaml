block: x
conditions: {vdd_v: 3.3}
rows:
  - name: dc_gain_db
    quantity: DC gain
    condition: unity buffer
    brief: ">= 80"
    limit: ">= 80"
    hand: null
    decision: confirmed
    reason: ""
