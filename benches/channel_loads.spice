* ============================================================================
* channel_loads.spice  sequencer input loads on the fourteen outputs
* ============================================================================
.subckt channel_loads QA1 QA2 QA3 QA4 QA5 QA6 QA7 QB1 QB2 QB3 QB4 QB5 QB6 QB7
CQA1  QA1  0  5f
CQA2  QA2  0  5f
CQA3  QA3  0  5f
CQA4  QA4  0  5f
CQA5  QA5  0  5f
CQA6  QA6  0  5f
CQA7  QA7  0  5f
CQB1  QB1  0  5f
CQB2  QB2  0  5f
CQB3  QB3  0  5f
CQB4  QB4  0  5f
CQB5  QB5  0  5f
CQB6  QB6  0  5f
CQB7  QB7  0  5f
.ends channel_loads
