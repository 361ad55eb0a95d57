from rodmin.sizing.study import main

main()
