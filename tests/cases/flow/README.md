# Report excerpts for tests/test_flow_reports.py

Typed by the project after the forms that OpenROAD 26Q2 (OpenSTA) and the stock flow print; each file is one
section of a timing log (between the markers that flow/run_flow.py prints) or one report of the flow.
Known answers are stated in the test that reads each file.
