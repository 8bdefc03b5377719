# nothing to search
