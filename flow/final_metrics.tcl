# Final report metrics
# SKIP_REPORT_METRICS drops the metric reports of the stages before, which nothing reads. The final
# report's metrics hold the power and design area that the flow bench reads, so they run again here.
set ::env(SKIP_REPORT_METRICS) 0
