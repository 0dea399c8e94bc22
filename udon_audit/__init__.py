"""udon-audit: QA checks for SKY130 standard-cell libraries."""
