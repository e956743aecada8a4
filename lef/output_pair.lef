MACRO output_pair ; 
    CLASS BLOCK  ;
    FOREIGN output_pair 0 0 ;
    ORIGIN 0 0 ;
    SIZE 53.06 BY 35.75 ;
    PIN vout 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.5 16 52.56 19.75 ; 
            LAYER Metal3 ;
                RECT 0.5 16 52.56 19.75 ; 
        END 
    END vout 
    PIN gate_n 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 14.28 1 14.58 ; 
        END 
    END gate_n 
    PIN gate_p 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 21.17 1 21.47 ; 
        END 
    END gate_p 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.5 32 52.56 35.75 ; 
            LAYER Metal3 ;
                RECT 0.5 32 52.56 35.75 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal2 ;
                RECT 15.55 0 37.51 3.75 ; 
            LAYER Metal3 ;
                RECT 15.55 0 37.51 3.75 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 17.27 3.25 17.53 14 ; 
            RECT 18.1 3.25 18.36 14 ; 
            RECT 18.93 4 19.19 14 ; 
            RECT 19.76 3.25 20.02 14 ; 
            RECT 20.59 4 20.85 14 ; 
            RECT 21.42 3.25 21.68 14 ; 
            RECT 22.25 4 22.51 14 ; 
            RECT 23.08 3.25 23.34 14 ; 
            RECT 23.91 4 24.17 14 ; 
            RECT 24.74 3.25 25 14 ; 
            RECT 25.57 4 25.83 14 ; 
            RECT 26.4 3.25 26.66 14 ; 
            RECT 27.23 4 27.49 14 ; 
            RECT 28.06 3.25 28.32 14 ; 
            RECT 28.89 4 29.15 14 ; 
            RECT 29.72 3.25 29.98 14 ; 
            RECT 30.55 4 30.81 14 ; 
            RECT 31.38 3.25 31.64 14 ; 
            RECT 32.21 4 32.47 14 ; 
            RECT 33.04 3.25 33.3 14 ; 
            RECT 33.87 4 34.13 14 ; 
            RECT 34.7 3.25 34.96 14 ; 
            RECT 35.53 3.25 35.79 14 ; 
            RECT 17.27 3.25 35.79 3.75 ; 
            RECT 16.75 14.3 34.545 14.56 ; 
            RECT 15.55 2.3 37.51 2.8 ; 
            RECT 15.55 15.2 37.51 15.7 ; 
            RECT 15.55 2.8 16.05 15.2 ; 
            RECT 37.01 2.8 37.51 15.2 ; 
            RECT 2.22 21.75 2.48 32.5 ; 
            RECT 3 21.75 3.26 32.5 ; 
            RECT 3.78 21.75 4.04 31.75 ; 
            RECT 4.56 21.75 4.82 32.5 ; 
            RECT 5.34 21.75 5.6 31.75 ; 
            RECT 6.12 21.75 6.38 32.5 ; 
            RECT 6.9 21.75 7.16 31.75 ; 
            RECT 7.68 21.75 7.94 32.5 ; 
            RECT 8.46 21.75 8.72 31.75 ; 
            RECT 9.24 21.75 9.5 32.5 ; 
            RECT 10.02 21.75 10.28 31.75 ; 
            RECT 10.8 21.75 11.06 32.5 ; 
            RECT 11.58 21.75 11.84 31.75 ; 
            RECT 12.36 21.75 12.62 32.5 ; 
            RECT 13.14 21.75 13.4 31.75 ; 
            RECT 13.92 21.75 14.18 32.5 ; 
            RECT 14.7 21.75 14.96 31.75 ; 
            RECT 15.48 21.75 15.74 32.5 ; 
            RECT 16.26 21.75 16.52 31.75 ; 
            RECT 17.04 21.75 17.3 32.5 ; 
            RECT 17.82 21.75 18.08 31.75 ; 
            RECT 18.6 21.75 18.86 32.5 ; 
            RECT 19.38 21.75 19.64 31.75 ; 
            RECT 20.16 21.75 20.42 32.5 ; 
            RECT 20.94 21.75 21.2 31.75 ; 
            RECT 21.72 21.75 21.98 32.5 ; 
            RECT 22.5 21.75 22.76 31.75 ; 
            RECT 23.28 21.75 23.54 32.5 ; 
            RECT 24.06 21.75 24.32 31.75 ; 
            RECT 24.84 21.75 25.1 32.5 ; 
            RECT 25.62 21.75 25.88 31.75 ; 
            RECT 26.4 21.75 26.66 32.5 ; 
            RECT 27.18 21.75 27.44 31.75 ; 
            RECT 27.96 21.75 28.22 32.5 ; 
            RECT 28.74 21.75 29 31.75 ; 
            RECT 29.52 21.75 29.78 32.5 ; 
            RECT 30.3 21.75 30.56 31.75 ; 
            RECT 31.08 21.75 31.34 32.5 ; 
            RECT 31.86 21.75 32.12 31.75 ; 
            RECT 32.64 21.75 32.9 32.5 ; 
            RECT 33.42 21.75 33.68 31.75 ; 
            RECT 34.2 21.75 34.46 32.5 ; 
            RECT 34.98 21.75 35.24 31.75 ; 
            RECT 35.76 21.75 36.02 32.5 ; 
            RECT 36.54 21.75 36.8 31.75 ; 
            RECT 37.32 21.75 37.58 32.5 ; 
            RECT 38.1 21.75 38.36 31.75 ; 
            RECT 38.88 21.75 39.14 32.5 ; 
            RECT 39.66 21.75 39.92 31.75 ; 
            RECT 40.44 21.75 40.7 32.5 ; 
            RECT 41.22 21.75 41.48 31.75 ; 
            RECT 42 21.75 42.26 32.5 ; 
            RECT 42.78 21.75 43.04 31.75 ; 
            RECT 43.56 21.75 43.82 32.5 ; 
            RECT 44.34 21.75 44.6 31.75 ; 
            RECT 45.12 21.75 45.38 32.5 ; 
            RECT 45.9 21.75 46.16 31.75 ; 
            RECT 46.68 21.75 46.94 32.5 ; 
            RECT 47.46 21.75 47.72 31.75 ; 
            RECT 48.24 21.75 48.5 32.5 ; 
            RECT 49.02 21.75 49.28 31.75 ; 
            RECT 49.8 21.75 50.06 32.5 ; 
            RECT 50.58 21.75 50.84 32.5 ; 
            RECT 2.22 32 50.84 32.5 ; 
            RECT 1.7 21.19 49.67 21.45 ; 
            RECT 0.5 32.95 52.56 33.45 ; 
            RECT 0.5 20.05 52.56 20.55 ; 
            RECT 0.5 20.55 1 32.95 ; 
            RECT 52.06 20.55 52.56 32.95 ; 
            RECT 17.32 4 17.48 14 ; 
            RECT 18.15 4 18.31 14 ; 
            RECT 18.98 4 19.14 14 ; 
            RECT 19.81 4 19.97 14 ; 
            RECT 20.64 4 20.8 14 ; 
            RECT 21.47 4 21.63 14 ; 
            RECT 22.3 4 22.46 14 ; 
            RECT 23.13 4 23.29 14 ; 
            RECT 23.96 4 24.12 14 ; 
            RECT 24.79 4 24.95 14 ; 
            RECT 25.62 4 25.78 14 ; 
            RECT 26.45 4 26.61 14 ; 
            RECT 27.28 4 27.44 14 ; 
            RECT 28.11 4 28.27 14 ; 
            RECT 28.94 4 29.1 14 ; 
            RECT 29.77 4 29.93 14 ; 
            RECT 30.6 4 30.76 14 ; 
            RECT 31.43 4 31.59 14 ; 
            RECT 32.26 4 32.42 14 ; 
            RECT 33.09 4 33.25 14 ; 
            RECT 33.92 4 34.08 14 ; 
            RECT 34.75 4 34.91 14 ; 
            RECT 35.58 4 35.74 14 ; 
            RECT 2.27 21.75 2.43 31.75 ; 
            RECT 3.05 21.75 3.21 31.75 ; 
            RECT 3.83 21.75 3.99 31.75 ; 
            RECT 4.61 21.75 4.77 31.75 ; 
            RECT 5.39 21.75 5.55 31.75 ; 
            RECT 6.17 21.75 6.33 31.75 ; 
            RECT 6.95 21.75 7.11 31.75 ; 
            RECT 7.73 21.75 7.89 31.75 ; 
            RECT 8.51 21.75 8.67 31.75 ; 
            RECT 9.29 21.75 9.45 31.75 ; 
            RECT 10.07 21.75 10.23 31.75 ; 
            RECT 10.85 21.75 11.01 31.75 ; 
            RECT 11.63 21.75 11.79 31.75 ; 
            RECT 12.41 21.75 12.57 31.75 ; 
            RECT 13.19 21.75 13.35 31.75 ; 
            RECT 13.97 21.75 14.13 31.75 ; 
            RECT 14.75 21.75 14.91 31.75 ; 
            RECT 15.53 21.75 15.69 31.75 ; 
            RECT 16.31 21.75 16.47 31.75 ; 
            RECT 17.09 21.75 17.25 31.75 ; 
            RECT 17.87 21.75 18.03 31.75 ; 
            RECT 18.65 21.75 18.81 31.75 ; 
            RECT 19.43 21.75 19.59 31.75 ; 
            RECT 20.21 21.75 20.37 31.75 ; 
            RECT 20.99 21.75 21.15 31.75 ; 
            RECT 21.77 21.75 21.93 31.75 ; 
            RECT 22.55 21.75 22.71 31.75 ; 
            RECT 23.33 21.75 23.49 31.75 ; 
            RECT 24.11 21.75 24.27 31.75 ; 
            RECT 24.89 21.75 25.05 31.75 ; 
            RECT 25.67 21.75 25.83 31.75 ; 
            RECT 26.45 21.75 26.61 31.75 ; 
            RECT 27.23 21.75 27.39 31.75 ; 
            RECT 28.01 21.75 28.17 31.75 ; 
            RECT 28.79 21.75 28.95 31.75 ; 
            RECT 29.57 21.75 29.73 31.75 ; 
            RECT 30.35 21.75 30.51 31.75 ; 
            RECT 31.13 21.75 31.29 31.75 ; 
            RECT 31.91 21.75 32.07 31.75 ; 
            RECT 32.69 21.75 32.85 31.75 ; 
            RECT 33.47 21.75 33.63 31.75 ; 
            RECT 34.25 21.75 34.41 31.75 ; 
            RECT 35.03 21.75 35.19 31.75 ; 
            RECT 35.81 21.75 35.97 31.75 ; 
            RECT 36.59 21.75 36.75 31.75 ; 
            RECT 37.37 21.75 37.53 31.75 ; 
            RECT 38.15 21.75 38.31 31.75 ; 
            RECT 38.93 21.75 39.09 31.75 ; 
            RECT 39.71 21.75 39.87 31.75 ; 
            RECT 40.49 21.75 40.65 31.75 ; 
            RECT 41.27 21.75 41.43 31.75 ; 
            RECT 42.05 21.75 42.21 31.75 ; 
            RECT 42.83 21.75 42.99 31.75 ; 
            RECT 43.61 21.75 43.77 31.75 ; 
            RECT 44.39 21.75 44.55 31.75 ; 
            RECT 45.17 21.75 45.33 31.75 ; 
            RECT 45.95 21.75 46.11 31.75 ; 
            RECT 46.73 21.75 46.89 31.75 ; 
            RECT 47.51 21.75 47.67 31.75 ; 
            RECT 48.29 21.75 48.45 31.75 ; 
            RECT 49.07 21.75 49.23 31.75 ; 
            RECT 49.85 21.75 50.01 31.75 ; 
            RECT 50.63 21.75 50.79 31.75 ; 
        LAYER Metal2 ;
            RECT 17.98 3.15 18.48 13.95 ; 
            RECT 18.81 4.05 19.31 16.3 ; 
            RECT 19.64 3.15 20.14 13.95 ; 
            RECT 20.47 4.05 20.97 16.3 ; 
            RECT 21.3 3.15 21.8 13.95 ; 
            RECT 22.13 4.05 22.63 16.3 ; 
            RECT 22.96 3.15 23.46 13.95 ; 
            RECT 23.79 4.05 24.29 16.3 ; 
            RECT 24.62 3.15 25.12 13.95 ; 
            RECT 25.45 4.05 25.95 16.3 ; 
            RECT 26.28 3.15 26.78 13.95 ; 
            RECT 27.11 4.05 27.61 16.3 ; 
            RECT 27.94 3.15 28.44 13.95 ; 
            RECT 28.77 4.05 29.27 16.3 ; 
            RECT 29.6 3.15 30.1 13.95 ; 
            RECT 30.43 4.05 30.93 16.3 ; 
            RECT 31.26 3.15 31.76 13.95 ; 
            RECT 32.09 4.05 32.59 16.3 ; 
            RECT 32.92 3.15 33.42 13.95 ; 
            RECT 33.75 4.05 34.25 16.3 ; 
            RECT 34.58 3.15 35.08 13.95 ; 
            RECT 0 14.28 17.04 14.58 ; 
            RECT 2.88 21.8 3.38 32.6 ; 
            RECT 3.66 19.45 4.16 31.7 ; 
            RECT 4.44 21.8 4.94 32.6 ; 
            RECT 5.22 19.45 5.72 31.7 ; 
            RECT 6 21.8 6.5 32.6 ; 
            RECT 6.78 19.45 7.28 31.7 ; 
            RECT 7.56 21.8 8.06 32.6 ; 
            RECT 8.34 19.45 8.84 31.7 ; 
            RECT 9.12 21.8 9.62 32.6 ; 
            RECT 9.9 19.45 10.4 31.7 ; 
            RECT 10.68 21.8 11.18 32.6 ; 
            RECT 11.46 19.45 11.96 31.7 ; 
            RECT 12.24 21.8 12.74 32.6 ; 
            RECT 13.02 19.45 13.52 31.7 ; 
            RECT 13.8 21.8 14.3 32.6 ; 
            RECT 14.58 19.45 15.08 31.7 ; 
            RECT 15.36 21.8 15.86 32.6 ; 
            RECT 16.14 19.45 16.64 31.7 ; 
            RECT 16.92 21.8 17.42 32.6 ; 
            RECT 17.7 19.45 18.2 31.7 ; 
            RECT 18.48 21.8 18.98 32.6 ; 
            RECT 19.26 19.45 19.76 31.7 ; 
            RECT 20.04 21.8 20.54 32.6 ; 
            RECT 20.82 19.45 21.32 31.7 ; 
            RECT 21.6 21.8 22.1 32.6 ; 
            RECT 22.38 19.45 22.88 31.7 ; 
            RECT 23.16 21.8 23.66 32.6 ; 
            RECT 23.94 19.45 24.44 31.7 ; 
            RECT 24.72 21.8 25.22 32.6 ; 
            RECT 25.5 19.45 26 31.7 ; 
            RECT 26.28 21.8 26.78 32.6 ; 
            RECT 27.06 19.45 27.56 31.7 ; 
            RECT 27.84 21.8 28.34 32.6 ; 
            RECT 28.62 19.45 29.12 31.7 ; 
            RECT 29.4 21.8 29.9 32.6 ; 
            RECT 30.18 19.45 30.68 31.7 ; 
            RECT 30.96 21.8 31.46 32.6 ; 
            RECT 31.74 19.45 32.24 31.7 ; 
            RECT 32.52 21.8 33.02 32.6 ; 
            RECT 33.3 19.45 33.8 31.7 ; 
            RECT 34.08 21.8 34.58 32.6 ; 
            RECT 34.86 19.45 35.36 31.7 ; 
            RECT 35.64 21.8 36.14 32.6 ; 
            RECT 36.42 19.45 36.92 31.7 ; 
            RECT 37.2 21.8 37.7 32.6 ; 
            RECT 37.98 19.45 38.48 31.7 ; 
            RECT 38.76 21.8 39.26 32.6 ; 
            RECT 39.54 19.45 40.04 31.7 ; 
            RECT 40.32 21.8 40.82 32.6 ; 
            RECT 41.1 19.45 41.6 31.7 ; 
            RECT 41.88 21.8 42.38 32.6 ; 
            RECT 42.66 19.45 43.16 31.7 ; 
            RECT 43.44 21.8 43.94 32.6 ; 
            RECT 44.22 19.45 44.72 31.7 ; 
            RECT 45 21.8 45.5 32.6 ; 
            RECT 45.78 19.45 46.28 31.7 ; 
            RECT 46.56 21.8 47.06 32.6 ; 
            RECT 47.34 19.45 47.84 31.7 ; 
            RECT 48.12 21.8 48.62 32.6 ; 
            RECT 48.9 19.45 49.4 31.7 ; 
            RECT 49.68 21.8 50.18 32.6 ; 
            RECT 0 21.17 1.99 21.47 ; 
        LAYER Metal3 ;
            RECT 17.98 3.15 18.48 13.95 ; 
            RECT 18.81 4.05 19.31 16.3 ; 
            RECT 19.64 3.15 20.14 13.95 ; 
            RECT 20.47 4.05 20.97 16.3 ; 
            RECT 21.3 3.15 21.8 13.95 ; 
            RECT 22.13 4.05 22.63 16.3 ; 
            RECT 22.96 3.15 23.46 13.95 ; 
            RECT 23.79 4.05 24.29 16.3 ; 
            RECT 24.62 3.15 25.12 13.95 ; 
            RECT 25.45 4.05 25.95 16.3 ; 
            RECT 26.28 3.15 26.78 13.95 ; 
            RECT 27.11 4.05 27.61 16.3 ; 
            RECT 27.94 3.15 28.44 13.95 ; 
            RECT 28.77 4.05 29.27 16.3 ; 
            RECT 29.6 3.15 30.1 13.95 ; 
            RECT 30.43 4.05 30.93 16.3 ; 
            RECT 31.26 3.15 31.76 13.95 ; 
            RECT 32.09 4.05 32.59 16.3 ; 
            RECT 32.92 3.15 33.42 13.95 ; 
            RECT 33.75 4.05 34.25 16.3 ; 
            RECT 34.58 3.15 35.08 13.95 ; 
            RECT 2.88 21.8 3.38 32.6 ; 
            RECT 3.66 19.45 4.16 31.7 ; 
            RECT 4.44 21.8 4.94 32.6 ; 
            RECT 5.22 19.45 5.72 31.7 ; 
            RECT 6 21.8 6.5 32.6 ; 
            RECT 6.78 19.45 7.28 31.7 ; 
            RECT 7.56 21.8 8.06 32.6 ; 
            RECT 8.34 19.45 8.84 31.7 ; 
            RECT 9.12 21.8 9.62 32.6 ; 
            RECT 9.9 19.45 10.4 31.7 ; 
            RECT 10.68 21.8 11.18 32.6 ; 
            RECT 11.46 19.45 11.96 31.7 ; 
            RECT 12.24 21.8 12.74 32.6 ; 
            RECT 13.02 19.45 13.52 31.7 ; 
            RECT 13.8 21.8 14.3 32.6 ; 
            RECT 14.58 19.45 15.08 31.7 ; 
            RECT 15.36 21.8 15.86 32.6 ; 
            RECT 16.14 19.45 16.64 31.7 ; 
            RECT 16.92 21.8 17.42 32.6 ; 
            RECT 17.7 19.45 18.2 31.7 ; 
            RECT 18.48 21.8 18.98 32.6 ; 
            RECT 19.26 19.45 19.76 31.7 ; 
            RECT 20.04 21.8 20.54 32.6 ; 
            RECT 20.82 19.45 21.32 31.7 ; 
            RECT 21.6 21.8 22.1 32.6 ; 
            RECT 22.38 19.45 22.88 31.7 ; 
            RECT 23.16 21.8 23.66 32.6 ; 
            RECT 23.94 19.45 24.44 31.7 ; 
            RECT 24.72 21.8 25.22 32.6 ; 
            RECT 25.5 19.45 26 31.7 ; 
            RECT 26.28 21.8 26.78 32.6 ; 
            RECT 27.06 19.45 27.56 31.7 ; 
            RECT 27.84 21.8 28.34 32.6 ; 
            RECT 28.62 19.45 29.12 31.7 ; 
            RECT 29.4 21.8 29.9 32.6 ; 
            RECT 30.18 19.45 30.68 31.7 ; 
            RECT 30.96 21.8 31.46 32.6 ; 
            RECT 31.74 19.45 32.24 31.7 ; 
            RECT 32.52 21.8 33.02 32.6 ; 
            RECT 33.3 19.45 33.8 31.7 ; 
            RECT 34.08 21.8 34.58 32.6 ; 
            RECT 34.86 19.45 35.36 31.7 ; 
            RECT 35.64 21.8 36.14 32.6 ; 
            RECT 36.42 19.45 36.92 31.7 ; 
            RECT 37.2 21.8 37.7 32.6 ; 
            RECT 37.98 19.45 38.48 31.7 ; 
            RECT 38.76 21.8 39.26 32.6 ; 
            RECT 39.54 19.45 40.04 31.7 ; 
            RECT 40.32 21.8 40.82 32.6 ; 
            RECT 41.1 19.45 41.6 31.7 ; 
            RECT 41.88 21.8 42.38 32.6 ; 
            RECT 42.66 19.45 43.16 31.7 ; 
            RECT 43.44 21.8 43.94 32.6 ; 
            RECT 44.22 19.45 44.72 31.7 ; 
            RECT 45 21.8 45.5 32.6 ; 
            RECT 45.78 19.45 46.28 31.7 ; 
            RECT 46.56 21.8 47.06 32.6 ; 
            RECT 47.34 19.45 47.84 31.7 ; 
            RECT 48.12 21.8 48.62 32.6 ; 
            RECT 48.9 19.45 49.4 31.7 ; 
            RECT 49.68 21.8 50.18 32.6 ; 
    END 
END output_pair 
END LIBRARY 

