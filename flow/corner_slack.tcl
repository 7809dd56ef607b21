# worst setup path at the slow corner, worst hold path at the fast one
report_checks -path_delay max -scenes slow -digits 4 > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -digits 4 > $::env(REPORTS_DIR)/6_hold_fast.rpt
