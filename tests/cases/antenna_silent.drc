# Ends without a report
source($input, $topcell)
