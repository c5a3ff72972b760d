* monitor_trip sample whose run left no log
