[clock
period_ns = 390.625
