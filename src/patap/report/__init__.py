"""The last step of the chain: reports made from the spec table, the sizings and the sign-offs
(docs/milestone-1.md today; the comparison and the datasheets next). Nothing in a report is typed by hand."""
